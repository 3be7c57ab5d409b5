Design review
=============

This table holds the faults found in the design of the DSC timing front end before its cells were built (R1 to R11), three further cases from a second reading of the design (S1 to S3), three cases that the first simulations of the cells brought up (S4 to S6), the eight findings of the second review round (R12 to R19), and seven cases that the sizing core brought up (S7 to S13). R1 to R11 and S1 to S3 came from reading the design and from hand calculation, S4 to S6 from ngspice runs, R12 to R16 from a reading of the changed plan with hand calculation, R17 and R18 from ngspice runs of the built pair with a deck written apart from the project's, R19 from a run of the built pair at a crossing corner, and S7 to S13 from the sizing runs of `spectral-taps size`, the sign-off of the pair it sized and the benches of the first sizes. Each entry gives the failing case, the fix now in the design or the reason there is none, and the test or run that covers it. The crate, the SG13G2 kit description, the cell generator, rotation_switch, delay_cell and line_pair are built and pass DRC, LVS, extraction and the LEF checks in signoff, and every other part is not built yet. An entry is fixed when its test runs and passes, in progress when part of its coverage runs, and open when the part that carries its test is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 44 10 12 28

   * - No.
     - Finding
     - Severity
     - Status
     - Covered by
   * - R1
     - The delay cell inverts.
     - serious
     - fixed in the cell, open for the block
     - delay_cell netlist test, lock bench
   * - R2
     - Too few cycles are discarded after a step for the mixer capacitors to settle.
     - serious
     - open
     - mixer bench, datasheet
   * - R3
     - Errors tied to a position erase the DSC gain, and mc_taps could not see them.
     - serious
     - in progress
     - mc_taps bench, leakage test against the closed form
   * - R4
     - vctrl locks near a rail at ss_hot and 600 MHz, where the pump loses headroom.
     - serious
     - fixed in the cell, open for the block
     - cell rows in signoff, delay_cell characterization, lock bench, sizing check
   * - R5
     - Charge sharing in the pump is not budgeted.
     - serious
     - open
     - lock bench, charge-pump bench
   * - R6
     - CI time is under-counted.
     - serious
     - in progress
     - .ci/run phase times, timed first runs
   * - R7
     - The SKY130 run is missing from the time budget.
     - serious
     - open
     - SKY130 characterization report, release 3 budget
   * - R8
     - pulse_duty exceeds 1/8 at ff_cold within the old allowances.
     - moderate
     - open
     - lock bench, mc_taps bench
   * - R9
     - A one-row floorplan in cell order breaks the 5 % tap-load rule.
     - moderate
     - open
     - layout rule script
   * - R10
     - The PFD start-up mask is clocked from the wrong point.
     - moderate
     - open
     - lock bench, start-up bench
   * - R11
     - spacing8 names a tap that does not exist, and the PMOS sweep forward-biases a junction.
     - minor
     - open
     - gm/ID comparison test
   * - S1
     - The first cell order starves each edge through one device type only.
     - serious
     - fixed in the cell, row missed at ss_cold
     - cell_rise_fall row in signoff, delay_cell characterization
   * - S2
     - Holding the pump in mc_taps hides its switching disturbance of vctrl.
     - serious
     - open
     - mc_taps bench
   * - S3
     - CI cannot finish within 60 minutes once SKY130 joins in release 3.
     - serious
     - open
     - release 3 budget
   * - S4
     - A cell of four inversions cannot reach T/8 of 600 MHz at ss_hot.
     - serious
     - fixed
     - cell_delay_fast_end and cell_delay_fast_margin rows in signoff
   * - S5
     - The delay gain of the line varies about twelvefold between lock points.
     - serious
     - open
     - charge-pump bench, lock bench
   * - S6
     - The ref gate of the switch passed a rising edge 3 ps later than the prev gate.
     - serious
     - fixed
     - switch_path_skew row in signoff
   * - R12
     - A pair of 24 extracted devices loses the shared drains and misses T/8 of 600 MHz at ss_hot.
     - serious
     - fixed
     - pair_devices and cell_delay_fast_end rows in signoff
   * - R13
     - dsc_dll cannot extract to 350 devices.
     - serious
     - in progress
     - device count of each cell at every landing, device budget of the description
   * - R14
     - The time table is over 60 minutes even at 350 devices.
     - serious
     - open
     - .ci/run phase times, lock and mc_taps runs at 20 ps against 5 ps
   * - R15
     - mc_taps cannot settle a sample in 8 live cycles.
     - serious
     - open
     - settle_error row of mc_taps
   * - R16
     - A ref_driver sized as stage 2 drives 2.5 times a tap's load.
     - serious
     - open
     - ramp row of the line bench
   * - R17
     - The ref edge couples into switches that do not select it, and no bench toggled ref.
     - serious
     - in progress, rows missed
     - prev_delay_live_ref, ref_delay_live_prev and switch_path_skew rows in signoff
   * - R18
     - Tap edges couple into the bias lines, which the benches drove from ideal sources.
     - moderate
     - fixed in the pair, open for the block
     - cell rows in signoff, lock and mc_taps benches
   * - R19
     - At ss, 1.08 V and -40 C the pair missed T/8 of 600 MHz at the top of the window.
     - serious
     - fixed in the cell
     - cell rows in signoff at ss_cold
   * - S7
     - The table model gives the pair's delay but not how it moves with the switching widths and the switch gates.
     - moderate
     - fixed in the sizing
     - pair runs of `spectral-taps size`, tests/size.rs
   * - S8
     - Rise and fall drift apart over the corners when the NMOS and PMOS starving devices take different lengths.
     - serious
     - fixed in the cell
     - cell_rise_fall row in signoff, balance runs of `spectral-taps size`
   * - S9
     - The switch rule taken over the mean current of a switching edge passes gates that leave the ref and prev paths 0.55 ps apart.
     - moderate
     - fixed in the cell
     - switch_path_skew row in signoff
   * - S10
     - Starving devices lengthened for the mismatch target tripled the live-input errors of the switch.
     - serious
     - in progress, rows missed
     - prev_delay_live_ref and ref_delay_live_prev rows in signoff, tests/size.rs
   * - S11
     - On SKY130 at 200 MHz the starving devices miss the mismatch target at the least length, and grown to meet it their tails are as large as their outputs.
     - serious
     - open
     - tests/size.rs, pending rows of SKY130
   * - S12
     - bias_gen and ref_driver cannot share 10 extracted devices, and bias_gen with few devices gives 0.76 to 0.86 of the planned slope.
     - moderate
     - open
     - tests/size_loop.rs, tests/size_timing.rs
   * - S13
     - A loop capacitor sized for 0.5 per cycle at tt and 400 MHz gives 0.479 in ngspice, below the 0.5 that mc_taps relies on.
     - moderate
     - fixed in the sizing
     - tests/size_loop.rs

R1. The delay cell inverts
--------------------------

:Failing case: The first cell had two starved inverters and an output inverter, three inversions in all, so the taps alternate in polarity. In state 0 at 400 MHz, tap[0] is high from 1562.5 ps to 2812.5 ps and tap[1] from 625 ps to 1875 ps. p[0] is then 937.5 ps wide (duty 0.375) and overlaps p[2] by 312.5 ps. The ring still holds an even number of inversions (24) and locks, so no lock row shows the fault. Every rotation step also injects an edge, because the two sources of cell r+1 are never high together.
:Fix: The cell has an even number of inversions. It now has two, both starved (S1 and S4).
:Covered by: The crate's test delay_cell_does_not_invert, which evaluates the generated netlist at switch level and checks that the output follows the input for both levels, and the pulse_duty and pulse_overlap rows of the lock bench (not built yet).
:Status: Fixed in the cell. The test runs in CI and passes. Open for the block until the lock bench exists.

R2. Discarded cycles after a rotation step
------------------------------------------

:Failing case: If each mixer path kept its baseband capacitor, a step would move capacitor k to a sample 45 degrees away, a change of up to 0.77 of full scale. The capacitors settle with RC/D = 400 ns, and four discarded cycles at 400 MHz (10 ns) leave 97.5 % of the old value in place. DSC would then average stale samples.
:Fix: The mixer contains a baseband switching matrix that connects mixer path k to capacitor (k - r) mod 8, as in RF-waveform characterizer with delay spread cancellation, Section II. Every capacitor stays on one position and sees only the small timing change of a step. The dwell per state is derived from the residual settling and given in the datasheet.
:Covered by: The mixer bench (not built yet, later work), with a row on the pending list until then, and the dwell figure in the datasheet (not built yet).
:Status: Open.

R3. Position-tied errors and the H2 row
---------------------------------------

:Failing case: At 400 MHz with a cell sigma of 2 to 2.5 % of T/8, a 3 ps error on the reference-fed position leaves H2 after DSC near -57 dBc. The median gain is then 12 to 16 dB, and 0 to 3 of 40 samples reach 20 dB where 21 are needed. A static phase error ε stretches the line to T + ε and adds (p + 1) ε / 8 at position p, and 10 ps of it leaves about 4 dB of gain. The last tap also drove the selected multiplexer gate and node, a load no other tap carried. The first mc_taps ran the open line with an ideal search to exactly T, so it saw none of these errors.
:Fix: All errors tied to a position, the static phase error included, share a budget of 1 ps at 400 MHz. Every tap drives an identical feedback buffer ahead of the multiplexer, ref_line is driven by a replica of the cell's output inverter, and mc_taps runs the closed loop (dsc_dll).
:Covered by: The h2_dsc row of the mc_taps bench (not built yet), and tests/theory.rs, which sets the leakage code of the theory module beside the first-order closed form for a single error at position 0 (0.5, 1 and 3 ps, either sign) and for the ramp (p + 1) e / 8 of a static phase error (1 and 10 ps, either sign), H2 and H3 at 400 MHz, within 0.5 dB. It passes. The post step of mc_taps (tests/mc_taps.rs) adds the disturbance of the live pump to every state before the DFT, so the held sweep cannot hide it.
:Status: In progress. The leakage code and the post step are built and tested, and the bench that feeds them is not. S2 adds an error of this kind that the bench as first described would miss.
:Open failing case: The last tap drives only the open prev gates of the reference-fed pair, lighter than the closed switch and delay_cell on other taps. The last position is short in every state, so the built pair fails h2_dsc.

R4. Control-voltage headroom
----------------------------

:Failing case: Sized against the rails, the cell reached a minimum delay of 181 ps at ss_hot, so at 600 MHz vctrl locked 43 to 160 mV from the rail. The up branch then had about 50 mV across a current source that needs 150 mV to saturate, and its current fell to 0.56 of nominal. The loop balanced charge with a phase error near 0.8 of the reset width, about 80 ps against the 20 ps limit.
:Fix: At lock, vctrl must stay 0.3 V from either rail at every corner and at 400, 500 and 600 MHz, and the delay range is sized against that window.
:Covered by: The first characterization of delay_cell with rotation_switch against vctrl at tt, ss_hot and ff_cold on the extracted netlist, which gives the delay range over the window at cell level. For the block, vctrl_v printed by the lock bench at every corner, the sizing check of the window and the crossing runs (all not built yet).
:Status: Fixed in the cell, open for the block. signoff runs the extracted line_pair (switch and cell abutted) at tt, ss_hot, ff_cold and ss_cold through the transfer planned for bias_gen and its 2 kOhm output. At vctrl = vdd - 0.3 V the redrawn pair takes 66.6 to 164.1 ps, inside T/8 of 600 MHz (208.3 ps, row cell_delay_fast_end) and inside the 181.2 ps of the 15 % sizing margin at every corner. At vctrl = 0.3 V it takes at least 15.0 ns (row cell_delay_slow_end, at least 359.4 ps). The twelve lock points lie from 0.446 to 0.581 V (`make characterize`, Characterization of rotation_switch and delay_cell). The window holds until bias_gen itself is built and measured.

R5. Charge sharing in the pump
------------------------------

:Failing case: The source node of a current-steering branch (about 5 fF) toggles between the potential of the dummy branch and vctrl. Lock points spread over 100 mV across corners and frequencies, and with the dummy fixed in the middle the offset reaches 2 x 0.5 ps/mV x 50 mV = 50 ps at 10 uA (12.5 ps at 40 uA). This comes on top of the rest of the phase error budget.
:Fix: A unity-gain follower keeps the idle nodes at vctrl, with an offset small enough for 1 ps. The reset overlap is at most 200 ps at ss_hot, and the loop gain per cycle stays between 0.2 and 0.5.
:Covered by: The phase_error rows at every corner (lock bench, not built yet), and a charge-pump bench that sweeps vctrl over the window and prints the up/down mismatch and the charge per cycle (not built yet).
:Status: Open.

R6. CI time
-----------

:Failing case: The lock bench was counted low, and at 250 ns for every run it takes 34.7 core minutes rather than 28. A fault on a phase_error row that spans three frequencies runs nine points, not six. signoff runs the faults after every other check, each on one core, and the cell list adds up to about 335 transistors. Together these put CI at 54 to 77 minutes on 2 cores.
:Fix: phase_error is split by frequency and the fault is placed on phase_error_600. A higher loop gain lets the lock bench stop at 80 cycles, and mc_taps settles in 12 cycles and spends two cycles per state with the pump held. The budget now comes to about 50.5 minutes. The cost per transistor is an estimate from a device chain, so the budget is redone from the first extracted runs before the benches are fixed.
:Covered by: .ci/run, which prints its wall time per phase (build, tests, signoff), and the timing of the first extracted delay_cell transient. The first extracted lock run and mc_taps sample are timed once those benches exist (not built yet), and the times go into a report.
:Status: In progress. The first extracted transients cost far more than the device chain suggested, because Magic writes every finger as a device. The budget is now counted in extracted devices (R13, R14). Measured on 2026-12-20 with `signoff sim signoff/dll_sg13g2.toml cell_fast --corner tt`: the first cell_fast (696 extracted devices, 4.1 ns) took 9.2 and 11.5 s of analysis time, 3.6 ms per extracted device and simulated ns. The cell_fast of the redrawn pair (640 devices in five chains, a lock search of five runs of 1.35 ns and a last run of 2.6 ns) took 32.9 and 37.2 s, 5.9 ms per extracted device and ns, because each search run starts from the operating point and more of the bench switches with ref live. The budget's 3.5 ms per extracted device and ns assumes KLU with a 20 ps step, and the cell benches keep 10 ps. The fourth corner (ss_cold) adds one run of each cell bench. The lock and mc_taps benches are not built yet, so their share is not measured.

R7. SKY130 in the time budget
-----------------------------

:Failing case: Running the SKY130 table in CI adds lock at 200 MHz over three corners and 40 mismatch samples at 5 ns a cycle. This was counted at about 40 core minutes, which does not fit beside SG13G2 within 60 minutes on 2 cores. S3 puts the figure nearer 73 core minutes.
:Fix: Until release 3 the SKY130 table is measured outside CI (make characterize) and reported with its run named. Release 3 redoes the budget before its configuration joins CI.
:Covered by: The SKY130 characterization report and the release 3 budget (both not built yet), with the SKY130 rows on the pending list until release 3.
:Status: Open.

R8. Pulse duty at the fast corner
---------------------------------

:Failing case: A pulse is as wide as the spacing to the next tap less the dead time g. With a 15 ps phase error and a 3 ps position error, the spacing at the last position is T/8 + 15.75 ps. With g = 15 ps the pulse is then T/8 + 0.75 ps wide (duty 0.1253 at ff_cold and 400 MHz). Mismatch adds about 7 ps of spacing sigma on real parts.
:Fix: The dead time is at least 25 ps at ff_cold, and errors tied to a position are held to the 1 ps budget of R3.
:Covered by: The pulse_duty rows of the lock bench, and the pulse duty printed by the mc_taps bench over the mismatch spread (pulse_gen and both benches not built yet).
:Status: Open.

R9. Tap-load rule against the floorplan
---------------------------------------

:Failing case: With the pairs in one row in order 0 to 7 at a pitch of at least 6 um, the wire that closes the ring from cell 7 to cell 0 is at least 40 um long. That adds about 3.6 fF on Metal2 to a tap load of 15 to 20 fF, 18 to 24 % above the neighbouring taps where the rule allows 5 %.
:Fix: The line is placed in the folded order 0, 7, 1, 6, 2, 5, 3, 4 with every link padded to two pitches, and the routes to the feedback buffers have equal length.
:Covered by: The layout rule script on the built delay_line, with a planted case just past 5 % (both not built yet).
:Status: Open.

R10. Start-up mask
------------------

:Failing case: A counter at the ref pin that clears the PFD for the first two edges can release it before the second edge has crossed the dummy path. The PFD then pairs the edges with the reference first and drives the loop to the minimum-delay rail.
:Fix: The mask counter is clocked from the reference input of the PFD itself, after the dummy path.
:Covered by: The lock bench from reset at every corner, and a start-up bench in which ref starts in mid-cycle (both not built yet).
:Status: Open.

R11. Small definitions
----------------------

:Failing case: spacing8 was defined on tap[8], which does not exist. A gm/ID sweep of a PMOS with source and bulk at ground and VDS = +0.6 V forward-biases its drain junction.
:Fix: The spacing figures are defined by position in the specification. PMOS devices are swept with source and bulk at VDD and negative VGS and VDS.
:Covered by: The gm/ID comparison test, run on a PMOS as well as an NMOS (gm/ID tables not built yet).
:Status: Open. The spacing definition is already corrected in the specification.

S1. Rise and fall delay of the delay cell
-----------------------------------------

:Failing case: In the order first chosen for the cell (starved, restoring, starved, restoring), a rising input makes both starved outputs fall, so both slow transitions are limited by the NMOS starving device. A falling input sees two PMOS-limited transitions. The loop sets only the rising delay. If falling edges are 20 % slower, then in state 0 at lock tap[7] falls at 0.70T and tap[0] at 0.65T. p[7] fires a second time from 0.65T to 0.70T, inside p[4] (0.625T to 0.75T), and two mixer switches conduct together. In the same first-order model the second pulse appears once the falling delay exceeds the rising delay by about 1/7 (14 %), and a little earlier with the dead time of pulse_gen.
:Fix: The two starved stages stand next to each other, so every edge passes one NMOS-starved and one PMOS-starved transition and the rising and falling delays track each other. With S4 the restoring stages are gone and the cell is two starved inverters.
:Covered by: The row cell_rise_fall of the project's configuration, which signoff runs on the extracted line_pair at every corner (falling against rising delay with ref live, the larger of the 400 MHz lock point and the top of the window, at most 5 %), and the characterization over the whole window.
:Status: Fixed in the cell. With ideal bias and ref at vss the row gave 0.2 to 1.1 % at vctrl = 0.6 V. With ref live the opposite ref edge slows the rising edge more than the falling one, and the row gives 0.5 to 5.9 %. It misses at ss_cold at the top of the window (5.9 %, and 2.9 % with ref quiet), see R17.

S2. Pump switching during the state sweep
-----------------------------------------

:Failing case: mc_taps holds the charge pump through the state sweep. In use the pump is live and switches at the same point of every period, so any disturbance it puts on vctrl falls on the same positions (mainly position 0) in every state, and rotation cannot cancel it. Because the charge nets to zero over the cycle, the loop does not correct it either. For example, let down turn on and off 30 ps before up, with an overlap of 150 ps and a loop gain of 0.5. vctrl is then displaced by the equivalent of 15 ps of line delay for 150 ps, which is 1.9 ps per cell. The cell delaying in that window (312.5 ps at 400 MHz) takes about half of it, 0.9 ps, nearly the whole 1 ps budget of R3.
:Fix: One nominal run measures the tap times of every state with the pump live and with it held. The difference is added to every Monte Carlo sample before the DFT, and it counts against the 1 ps position budget.
:Covered by: The mc_taps bench (not built yet). The rule goes into the description of the bench when it is built.
:Status: Open.

S3. CI time with SKY130 in release 3
------------------------------------

:Failing case: SG13G2 alone is budgeted at 95 core minutes, 50.5 minutes on 2 cores. At 200 MHz with 340 transistors at 1.9 ms per transistor and simulated nanosecond, mc_taps takes 40 samples x 28 cycles x 5 ns, or 60 core minutes, and lock takes 3 corners x 80 cycles x 5 ns, or 13 core minutes. SKY130 therefore costs about 73 core minutes rather than 40, and CI comes to about 87 minutes on 2 cores before the SKY130 layout checks. The arithmetic holds (60.3 and 12.9 core minutes, and 50.5 + 73.2 / 2 = 87.1 minutes). Even the binding lock_200 row alone would bring CI to 57 minutes before those checks. If the SKY130 layout checks cost what the SG13G2 ones do (5 minutes on 2 cores), about 64 core minutes must come out, nearly half of the 134 core minutes that the lock and mc_taps benches of both kits take. All of these figures rest on the device-chain estimate that R6 replaces with timed runs.
:Fix: Both configurations are budgeted together before the benches are fixed. Simulated cycles or the cost per run are cut, keeping every row, every corner and all 40 samples, until the total is below 60 minutes.
:Covered by: The release 3 budget (not built yet), redone from the timed runs of R6.
:Status: Open.

S4. Four inversions at ss_hot
-----------------------------

:Failing case: With the cell ordered starved, starved, restoring, restoring and the transmission-gate switch in front, the pair took 280.0 ps (rise) and 272.6 ps (fall) at ss_hot with vctrl = 0.78 V, and still 265.7 ps with vctrl at the rail, in the schematic. T/8 of 600 MHz is 208.3 ps, and 181.2 ps with the 15 % sizing margin. Every stage took 50 to 75 ps at 1.08 V and 125 C, and the restoring inverters, driven by slow starved ramps, about 60 ps each, so no sizing of that cell reached 600 MHz or even 500 MHz at ss_hot. The lock_600 row would have failed at ss_hot.
:Fix: The restoring inverters are removed, and the cell is two current-starved inverters. It still does not invert, and every edge still passes one NMOS-starved and one PMOS-starved transition. Its taps carry starved edges, so ref_driver becomes a starved inverter sized as stage 2, and the feedback buffers and pulse_gen take slow edges at their inputs.
:Covered by: The rows cell_delay_fast_end (at most 208.3 ps, binding) and cell_delay_fast_margin (at most 181.2 ps, stretch) of the project's configuration, on the extracted switch and cell at every corner.
:Status: Fixed. With ideal bias the first line_pair took 196.0 ps at ss_hot and 0.78 V. The redrawn pair, through the planned bias_gen transfer and ref live, takes 157.2 ps at ss_hot and 164.1 ps at ss_cold, so the margin of 15 % (181.2 ps) is met at every corner.

S5. Delay gain between lock points
----------------------------------

:Failing case: On the extracted switch and cell with ideal bias, the delay falls by 0.34 ps per mV of vctrl around the 600 MHz lock point at ss_hot (0.728 V) and by 4.3 ps per mV around the 400 MHz lock point at ff_cold (0.540 V). The loop gain per cycle is proportional to that slope at a fixed pump current and loop capacitor, so a gain of 0.5 at the steepest lock point leaves about 0.04 at the flattest, and a gain of 0.2 at the flattest gives about 2.5 at the steepest, where the loop rings or fails to settle. Neither end holds 0.2 to 0.5 over all corners and frequencies.
:Fix: Not yet designed. bias_gen can shape the transfer from vctrl to vbn and vbp so that the delay gain flattens over the window, or the pump current can track the bias current. The rule goes into the descriptions of bias_gen, charge_pump and loop_cap when they are built.
:Covered by: The charge-pump bench and the lock bench at every corner and frequency (not built yet).
:Status: Open.

S6. Skew between the gates of the switch
----------------------------------------

:Failing case: In state r the reference reaches cell r through the ref gate of its switch, and every other cell takes its edge through a prev gate, so any difference between the two paths stays at position 0 in every state and survives DSC. With sel driven from outside and selb from the cell's inverter, the extracted ref path passed a rising edge 3.1 ps later than the prev path at tt and 5.2 ps later at ss_hot, with vctrl = 0.6 V (falling edge 3.6 and 5.4 ps earlier). The gate that an inverter holds moves with the channel charge of the switch, and the one held from outside does not, so the two paths see different gate drive. The whole budget of position-tied errors is 1 ps at 400 MHz (R3).
:Fix: rotation_switch makes both gate polarities itself, selb with one inverter and selt from selb with an equal one, so the ref gate and the prev gate are mirror images in their drive. In the redrawn pair the two gate pairs are also drawn as mirror images about the switch output (Layout of line_pair), with a free column between them. 0.4 ps of the 1 ps budget is given to what is left.
:Covered by: The row switch_path_skew of the project's configuration (at most 0.4 ps, rising edge, the unselected input of each path held, at the 400 MHz lock point, every corner, extracted line_pair, planned bias). The effect of the unselected input's edge has rows of its own (R17).
:Status: Fixed. The row gives 0.040 ps at tt, 0.171 ps at ss_hot, 0.028 ps at ff_cold and 0.200 ps at ss_cold (`signoff sim signoff/dll_sg13g2.toml cell_fast`, Characterization of rotation_switch and delay_cell).

R12. Device budget against the shared drains
--------------------------------------------

:Failing case: With the wide starving PMOS of stage 2 at four fingers and the pair at 24 extracted devices, at most one of the eight devices that drain onto n1, out and the switch output keeps an even finger count. A single drain carries 0.91 and 0.75 fF/um against 0.66 and 0.55 fF/um shared, so out gains 6.4 fF (15 %), the switch output 5.0 fF (21 %) and n1 1.6 fF. The pair slows by about 11 %, and the 196.0 ps at ss_hot and 0.78 V would become about 218 ps, past 208.3 ps.
:Fix: The description gives W and L only, and the generator chooses every finger count from W and the finger width of the line's row (9.6 um NMOS, 10.2 um PMOS). The eight devices that drain onto switching nodes keep two fingers on a shared drain, and the starving devices, select inverters and decoupling devices take the fewest fingers the row allows. The row is raised from 9.405 to 26.830 um, and the pair may extract to 30 devices.
:Covered by: The row pair_devices (at most 30 extracted devices of line_pair, from `spectral-taps devices` on the netlist that signoff extracts, with tests at 30 and 31 devices and on empty and garbled netlists), cell_delay_fast_end at every corner, and the finger tests of the generator.
:Status: Fixed. line_pair extracts to 30 devices (rotation_switch 12, delay_cell 18, against 22 and 54 before). At ss_hot and vctrl = 0.78 V the redrawn pair took 182.3 ps with ideal bias, against 196.0 ps before, and 157.2 ps through the planned bias.

R13. Block device count
-----------------------

:Failing case: Ten pairs at 24 devices make 240, pulse_gen 80 and feedback_mux at least 36, so 356 before the PFD with its mask, the pump with its follower, bias_gen and ref_driver, which need at least 60 more. dsc_dll cannot extract to 350 devices.
:Fix: The budget is counted cell by cell, 480 devices for dsc_dll with pairs at 30. The block description holds each cell's budget as it is built.
:Covered by: The device budget of the block description, which `spectral-taps devices` checks, and the extracted device count of each cell reported at every landing.
:Status: In progress. line_pair holds its 30. The other cells are not built yet.

R14. Time table
---------------

:Failing case: The faults run last, each on one core, and phase_error_600 alone simulates 250 ns after a rebuild and extraction on the same core. A phase cannot end before its longest job, and the table summed to 59.6 minutes before any rebuild.
:Fix: Each phase is counted as the larger of its core time over the cores and its longest job. The lock and mc_taps benches run with KLU and a 20 ps step limit, which took 0.65 of the time at 10 ps and moved a difference of two paths by 0.002 ps. Every landing reports its phase times, and the device and cycle counts are cut first when the measured total passes 50 minutes on 2 cores.
:Covered by: .ci/run's phase times, and one lock run and one mc_taps sample compared at 20 ps and 5 ps (not built yet).
:Status: Open. The phase times of this landing are in its closing note; the lock and mc_taps benches are not built yet.

R15. Settling of an mc_taps sample
----------------------------------

:Failing case: The line holds no edge at the start. Without the start-up mask the first reference edge pumps for a whole period, and 2.5 to 62 ps remain after seven corrections at gains of 0.6 to 0.3. With the mask armed six corrections remain, and a sample that starts 50 ps off needs a gain of 0.48 to end within 1 ps. The held sweep freezes what remains as a static phase error, which by itself exceeds the 1 ps position budget.
:Fix: Two cycles with the pump held while the line fills, then seven live cycles with a loop gain of at least 0.5 at tt and 400 MHz, and a row on settle_error_ps at 0.2 ps.
:Covered by: The settle_error_ps row of mc_taps in every sample (not built yet).
:Status: Open.

R16. Load of ref_driver
-----------------------

:Failing case: ref_line carries the ref-side diffusion of all eight ref gates (74 fF), the selected switch output and cell input (24 fF) and the driver's drains, about 108 fF before the wire, against 43 fF on a tap. Driven with stage 2's current it ramps about 2.5 times as slowly, and only the position-0 cell sees that ramp. The pair's delay depends on its input edge, so 1 % of the ramp difference is 3 ps at position 0, which puts the median H2 gain near 13 dB.
:Fix: ref_driver is sized for the extracted ref_line load, or each switch gets a local driver with a replica in the dummy path.
:Covered by: A row of the line bench that compares the ramp at the selected switch's ref input with a tap's ramp at a prev input, at every corner (not built yet).
:Status: Open.

R17. Reference coupling into unselected switches
------------------------------------------------

:Failing case: Every bench held the unselected input of a switch at vss. The first pair had 4.3 fF of extracted coupling from the switch output to its ref input. At position 4 the opposite ref edge arrives while the cell switches, and at position 0 the last tap, locked to ref, switches with the ref edge that the cell takes. Both errors stay with their position, so DSC cannot cancel them.
:Fix: Every cell bench toggles ref at its real timing, and the switch inputs leave their gate pairs on the side away from the channel, with the input contacts in the half of each finger away from the channel and the output contacts in the half next to it. The first pair had 4.29 fF from ref to the switch output. Three drawings of the redrawn pair were run: inputs in the channel (2.28 fF, 2.5 to 9.2 ps at position 4 and 3.1 to 5.3 ps at position 0), inputs away from the channel (0.27 fF, 0.58 to 1.19 ps and 0.64 to 1.29 ps), and a free column between the gate pairs with decoupling gates of 2.0 um instead of 1.0 um (0.26 fF, 0.38 to 0.86 ps and 0.72 to 0.95 ps). On the second drawing, deleting the four extracted capacitors between ref and the switch output in a copy of the ss_hot deck took the position-4 change from 6.4 to 0.1 ps. On the last, with an ideal bias, the coupling left moves the rising edge by 0.18 to 0.87 ps (position 4) and 0.27 to 0.43 ps (position 0) and the falling edge by 0.11 ps or less, and behind 2 kOhm the kick of the driving pairs on the chain's bias adds up to about 1 ps to the rising edge at ff_cold (R18). A switch whose unselected input cannot reach its output, or a reference whose falling edge misses the switching positions, would remove the rest; neither is designed yet.
:Covered by: The rows prev_delay_live_ref (position 4) and ref_delay_live_prev (position 0) of cell_fast, at most 0.2 ps each of the 1 ps budget of R3, at every corner. Both are stretch rows and stand on the pending list as misses with their best figures. switch_path_skew holds the gates themselves (S6).
:Status: In progress, rows missed after three drawings. prev_delay_live_ref gives 0.38, 0.40, 0.86 and 0.41 ps and ref_delay_live_prev 0.76, 0.72, 0.95 and 0.92 ps at tt, ss_hot, ff_cold and ss_cold.

R18. Tap edges in the bias lines
--------------------------------

:Failing case: In the first line_pair n1 ran beside vbn with 1.7 fF of coupling, and vbn and vbp were neighbours with 2.0 fF. With ideal bias sources no bench could see a tap edge kick a bias that ten pairs share.
:Fix: vbn runs between two vss trunks and vbp between two vdd trunks in every pair, and every pair decouples vbn with mn_decap (9.6/2.0 um) and vbp with mp_decap (10.2/2.0 um). The cell benches drive the biases through the 2 kOhm planned for bias_gen, one bias net per chain of four pairs (Planned transfer and output impedance of bias_gen).
:Covered by: The cell rows, which run with that source impedance, and later the lock and mc_taps benches with bias_gen.
:Status: Fixed in the pair, open for the block. The extracted coupling from n1 to vbn fell from 1.681 to 0.075 fF and from vbn to vbp from 1.994 to 0.025 fF. In a copy of the ss_hot deck of the second drawing an ideal bias changed the live-ref figure by less than 0.4 ps, against 6.4 ps in all. With decoupling gates of 1.0 um the ref driving pair still added about 1 ps to the falling edge of the prev path at position 4 behind 2 kOhm. With 2.0 um the falling edge moves by 0.38 ps or less, and the rising edge at ff_cold still takes about -1 ps from the kick (R17).

R19. The fast end at the slow cold crossing
-------------------------------------------

:Failing case: At ss, 1.08 V and -40 C the first pair took 226.3 ps at vctrl = 0.78 V with ideal bias, past T/8 of 600 MHz (208.3 ps), while it took 196.0 ps at ss_hot. At this supply the cold corner is the slow one.
:Fix: bias_gen maps the control window onto biases that reach the rails, and ss_cold is a corner of the project's configuration and of the kit description, so every row and the characterization hold there too.
:Covered by: The cell rows at ss_cold, and `make characterize` at four corners.
:Status: Fixed in the cell. Through the planned transfer the redrawn pair takes 164.1 ps at ss_cold and 0.78 V (row cell_delay_fast_end), inside the 181.2 ps of the sizing margin, and every binding cell row holds there. Its lock points lie at 0.524, 0.548 and 0.581 V. The other crossings are not run yet (pending row todo:run:crossings).

S7. What the table model gets wrong in the pair
-----------------------------------------------

:Failing case: The table model of the pair (a starved transition takes the node's charge to mid-rail over the current of its stack, with the starving device at the bias and its drain a quarter of the supply from the rail, and the switch as the mean current of its two gates) gave the landed pair within 12 % of a schematic transient at tt and ss_hot, at the top of the window, at 0.6 V and at 0.5 V. Its split between the NMOS-starved and PMOS-starved stages was up to 30 % off, and it had a wider switching device speed up the top of the window, where in the transient switching devices from 2.4 to 5.0 um and gates from 4.2 to 7.0 um moved it by less than 4 %, and the smallest gates were fastest. Sizing the switching devices from the model drove them to the widest the row holds and made the pair slower.
:Fix: Sizing takes the starving devices, their lengths and the least switch gates from the tables and the charge runs, and runs the rest in ngspice on the schematic pair: the switching widths and the switch gates at the top of the window at every corner (the widest gates within 2 % of the fastest slower edge), then the stage ratio and the PMOS share of the switching devices near the lowest lock point (the least worst gap between rise and fall). A model with the tail's charge shared onto the output was tried and dropped, because it came out 19 to 34 % below the transient at tt.
:Covered by: The comparison of the model with a transient of the sized pair at tt in tests/size.rs (within 15 %), and the pair runs that `spectral-taps size` lists in its report.
:Status: Fixed in the sizing. On the sized SG13G2 pair the model is 10.5 % below the transient on the rising edge at the top of the window and 15.0 % above it on the falling edge at the 400 MHz lock point, at the limit of the comparison.

S8. Rise against fall over the corners
--------------------------------------

:Failing case: A sized pair that lengthened only the NMOS starving devices for the mismatch target (0.16 um against 0.13 um) was drawn and signed off. Its gap between rise and fall near the 400 MHz lock point in the schematic ran from +3.5 % at ss_cold to -3.0 % at ff_cold for the best stage ratio, and the drawn pair gave 5.40 % at ss_cold in signoff, past the 5 % of cell_rise_fall. No stage ratio zeroed the spread, because it sets the gap's slope between corners and not its middle.
:Fix: Both starving types take one length, and sizing runs the stage ratio and the PMOS share of the switching devices together (5 by 6 points) near the lowest lock point at every corner.
:Covered by: cell_rise_fall in signoff at four corners.
:Status: Fixed in the cell. With both lengths at 0.16 um the sized pair had a worst gap of 3.24 % in the schematic runs and 3.70 % at ff_cold in signoff; with both at the least length (S10) it has 0.81 % and 2.33 % at ss_hot.

S9. The on-resistance rule of the switch
----------------------------------------

:Failing case: With the on-resistance taken as mid-rail over the gates' mean current during an edge, one tenth of T/8 at 600 MHz passed gates of 2.82 um. The drawn pair then put the ref and prev paths 0.55 ps apart at ss_cold, past the 0.4 ps of switch_path_skew. Taken as the small-signal conductance at mid-rail with the body effect (the charge run), the rule cannot be met at ss_cold by any gate that the row holds.
:Fix: The rule takes the mid-rail conductance at tt and asks for one twentieth of T/8, which gives gates of 4.93 um for the sized switching devices before the runs choose among 1.0, 1.25 and 1.5 times the least.
:Covered by: switch_path_skew in signoff.
:Status: Fixed in the cell: 0.219 ps at ss_cold with gates of 4.93 um.

S10. Live inputs of the sized switch
------------------------------------

:Failing case: A sized pair whose starving devices were lengthened to 0.16 um for the mismatch target (switching NMOS 2.08 and 4.79 um, gates 5.03 um) moved the prev path by 2.25 ps when the opposite ref edge arrived (position 4) and the ref path by 3.16 ps when prev switched with ref (position 0), both at ff_cold, against 0.86 and 0.95 ps for the hand-sized pair of the same drawing and 0.2 ps for each row. The same pair with its starving devices at 0.13 um gave 0.72 and 1.04 ps. The sizing runs hold ref and the unselected input, so they cannot see it.
:Fix: The starving devices stay at the kit's least length (lengthen_starving = false in the block description). These errors stay with a position, while DSC cancels the cell mismatch that the length buys to first order, so the mismatch target of 2 % of T/8 is given up and listed: the sized pair gives 2.97 % in the model, and the tap-sigma rows of mc_taps (4 %) judge the line when it is built.
:Covered by: prev_delay_live_ref and ref_delay_live_prev, stretch rows listed on the pending list with their figures, and the miss row of the mismatch target judged in tests/size.rs.
:Status: In progress. The sized pair gives 0.75 and 1.10 ps at ff_cold, against 0.2 ps.

S11. The starving devices on SKY130
-----------------------------------

:Failing case: At 200 MHz the SKY130 pair with the block's finger allotment (PMOS 3 and 5 fingers) gives 7.01 % of T/8 in mismatch at the kit's least length, against 2 %, because the coefficients are 6.4 and 7.6 mV um. Grown from the least length in steps of 5 % the starving devices met the target at 1.945 um, but at 1.24 um already their tails held about 40 fF, as large as the stage outputs: the tail's charge carried an output past mid-rail, the transient took about 165 ps where the model asked 625 ps at the lock point, and rise and fall lay 31 % apart.
:Fix: None for the mismatch. At the least length, as on SG13G2, rise and fall lie 3.07 % apart in the schematic runs, and the model runs 36.7 % above the transient on the falling edge at the tt lock point. Narrower starving devices at long length, so that the lock lies in moderate inversion and the tails stay small against the outputs, are the next trial; they need a sizing that chooses the starving width as well as its length.
:Covered by: tests/size.rs, which judges the model against the transient and the mismatch on SKY130 and finds each listed as a miss.
:Status: Open (SKY130 is laid out in release 3).

S12. bias_gen and ref_driver in their budget
--------------------------------------------

:Failing case: bias_gen with four devices (five fingers) reaches 0.76 to 0.86 of the planned transfer's slope at the lock points and stops short of the rails at the top of the window (vbn 0.86 to 1.08 V over the corners). ref_driver scaled from delay_cell for the ref_line load (106 fF against 44 fF on a tap) takes 26 devices. The budgets give the two 10 together.
:Fix: None yet; the budget is redone when the cells are drawn.
:Covered by: tests/size_loop.rs and tests/size_timing.rs, which run the first sizes against ngspice.
:Status: Open.

S13. Loop gain at tt and 400 MHz
--------------------------------

:Failing case: With the capacitor sized in the table model for 0.538 per cycle at tt and 400 MHz, the schematic pair locks in ngspice at vctrl 0.4603 V through the planned transfer, against 0.4667 V in the model, where bias_gen gives a lower vbn and the pump less current (6.94 against 8.02 uA), so the loop gain came to 0.479, below the 0.5 that a mismatch sample of mc_taps needs to settle in 7 cycles (R15). bias_gen's vbn lies 27 mV above the planned transfer at the model's lock point, against 15 mV.
:Fix: Sizing asks for 0.56 at tt and 400 MHz instead of 0.5. The capacitor falls from 0.403 to 0.381 pF, the model gives 0.569 there and 0.787 at ff_cold and 400 MHz, against 0.8.
:Covered by: tests/size_loop.rs, which compares the loop gain with ngspice (within 15 %) and judges the rule of 0.5 and bias_gen's pin, the latter a listed miss.
:Status: Fixed in the sizing: 0.507 in ngspice. The margin at ff_cold is 1.6 %, and bias_gen's pin stays open.
