# spectral-taps

spectral-taps sizes, draws and checks the multiphase timing front end of one channel of an on-chip RF waveform sampler. The front end is an 8-tap delay-locked line whose delay cells are rotated through the line positions (delay spread cancellation, DSC), and it drives an 8-phase passive mixer. The block is described once in Rust and built on IHP SG13G2 at 1.2 V, with SKY130 at 1.8 V to follow.

The block is sized from one description, designs/block.toml, on both kits: the crate sweeps each kit's devices into gm/ID tables, measures their Pelgrom coefficients by a Monte Carlo of single devices, and sizes the line's pair from both, with ngspice runs of the pair where its model is not good enough (Sizing of the block from gm/ID tables). designs/ihp_sg13g2.toml is the sized description on SG13G2. The crate writes one SPICE subcircuit, one GDS and one LEF for every cell. Every device and wire is drawn by the crate's own generators in the kit's layers and rules, and no kit cell or PCell is copied or instantiated. The characterization of the cells runs in the crate too, through its own ngspice runner.

## Fresh machine

| Command | What it does |
|---|---|
| `make` | builds the crate and writes every cell's netlist, GDS and LEF into build/ (the main job) |
| `make check` | builds the gm/ID tables, the Pelgrom coefficients and the sizes of both kits, runs the crate's tests, builds the cells, prints the open rows of signoff/pending and runs `signoff run signoff/dll_sg13g2.toml` (the test command) |

Only a run whose last line is SIGNOFF PASS is signed off. The spec rows of the block (lock, phase error, pulses, power, tap sigma, H2) stand on the pending list until the parts they measure are built. The H2 row already fails on the built pair, because the last tap drives the open prev gates of the reference-fed pair, a lighter load than every other tap carries, so the last position is short in every rotation state. A run in which nothing fails beyond the pending rows ends with SIGNOFF OPEN and exit status 0. SIGNOFF OPEN means that everything that failed stands on signoff/pending, and it is not a sign-off. Today `make check` ends with SIGNOFF OPEN. The two stretch rows on the live inputs of the switch, prev_delay_live_ref and ref_delay_live_prev, miss and stand on the pending list with their figures. Own test cases that miss stand there too as miss: rows, and the tests judge them both ways: a listed case must still miss, and a case that misses must be listed. They are the mismatch target of the starving devices on both kits, the table model's delay on SKY130, bias_gen's vbn at the tt lock point of 400 MHz in ngspice, the loop on SKY130, and the dead time of pulse_gen and the paths into the PFD on SKY130 (Sizing of the block from gm/ID tables).

### Tools

| Tool | Version in use | Needed by | How it comes onto a machine |
|---|---|---|---|
| Rust (cargo, rustc) | 1.95.0 | everything | rustup; .ci/run expects it in /root/.cargo/bin with RUSTUP_HOME=/root/.rustup |
| ngspice | 45 | tests, `make characterize`, sign-off benches | expected on PATH |
| Magic | 8.3.629 | DRC, extraction and LVS in sign-off | expected on PATH |
| Netgen | 1.5.321 | LVS in sign-off | expected on PATH |
| KLayout | 0.30.8 | the kit's DRC deck in sign-off | expected on PATH |
| signoff | 1.6c | `make check`, `make characterize` (extraction) | expected on PATH; it is the sign-off command and is never edited |
| IHP SG13G2 kit | as installed under $PDK_ROOT/ihp-sg13g2 | models, OSDI libraries, rule decks | expected under $PDK_ROOT (/opt/pdk when unset) |
| SKY130 kit | as installed under $PDK_ROOT/sky130A | models for `make gmid`, `make pelgrom`, `make size` and their tests | expected under $PDK_ROOT |
| DejaVu Sans | fonts-dejavu-core | labels of the gm/ID plots, read when they are drawn | installed by .ci/run from the distribution when missing |
| GNU make | 4.4.1 | every target | installed by .ci/run from the distribution when missing |

Crates come from crates.io through Cargo.lock, into build/cargo-home when .ci/run runs. `.ci/run` installs make and the font of the plots when they are missing, checks that every other tool and both kits are present and stops with an error naming the first one missing, runs `make cells`, `make test` and `make check`, and prints its wall time per phase into build/ci-times.txt. It passes with an empty HOME.

### Run times

Measured on 2026-12-21 on a clean clone of commit 60d28ec, with .ci/run held to 2 of the machine's 8 cores (`taskset -c 0,1`) and an empty HOME while other jobs shared the other cores, and `make characterize` on 2026-12-20 in the work tree with JOBS=4:

| Command | Wall time |
|---|---|
| `make` | 201 s, most of it fetching and compiling the crates |
| `make test` | 2618 s after `make`: the gm/ID tables, Pelgrom coefficients and sizes of both kits (about 1120 s), then the tests (about 1500 s). The SKY130 runs take most of it, because each spends 20 s or more loading the kit's library, and tests/size_timing.rs alone took 823 s. The Monte Carlo of the line in tests/tap_variance.rs took 139 s, the bandwidth transient 12 s |
| `make check` | 305 s after `make test`: the sign-off at four corners, and the faults (142 s) |
| `make characterize` | 3 min 41 s, four corners at once; the points at vctrl = 0.30 V take most of it |

The tests phase is far over its 5 minutes on 2 cores, and a clean clone of ca384db took 1020 s for it on the same day. A 2-core machine is too small for the test command once the lock and mc_taps benches are built.

### Results

| Path | Contents |
|---|---|
| build/spice/, build/gds/, build/lef/ | one netlist, GDS and LEF per cell, from `make` |
| build/signoff/dll_sg13g2/report.json | the verdict, every check with its items and every figure of the last `signoff run` |
| build/signoff/dll_sg13g2/spec/table.md | the specification table of the last run, row by row and corner by corner |
| build/cell_delay/extracted.txt | the delay table of `make characterize`, and build/cell_delay/extracted/ its run folders |
| build/gmid/KIT/MODEL_CORNER.txt | the gm/ID tables of `make gmid`, and build/gmid/KIT/runs/ their run folders |
| build/pelgrom/KIT.txt | the Pelgrom coefficients of `spectral-taps pelgrom KIT`, and build/pelgrom/KIT/ its run folders |
| build/size/KIT/ | the sized description KIT.toml, report.txt, the lock points locks.txt, and the run folders of the charge runs and the pair runs of `spectral-taps size KIT` |
| build/tap_variance/ | the run folders of `spectral-taps tap-variance`, one for each search step, the line without mismatch and the Monte Carlo run |
| build/ci-times.txt | the phase times of the last .ci/run |

## Other targets

| Command | What it does |
|---|---|
| `make test` | the crate's tests, run again whenever a source, test, bench or description has changed |
| `make pending` | prints the open rows of signoff/pending |
| `make characterize` | delay of rotation_switch plus delay_cell against the control voltage and the lock points at the kit's four corners, on the netlists that signoff extracts; `JOBS=N` sets how many corners run at once (default: the number of cores) |
| `make gmid` | gm/ID tables of the NMOS and PMOS of both kits at their four corners, into build/gmid/ihp-sg13g2/ and build/gmid/sky130A/; `JOBS=N` sets how many sweeps run at once |
| `make pelgrom` | Pelgrom coefficients of both kits into build/pelgrom/ |
| `make size` | sizes the pair on both kits from the tables and the coefficients, into build/size/ihp-sg13g2/ and build/size/sky130A/ |
| `make designs` | copies the sized SG13G2 description over designs/ihp_sg13g2.toml, which a test compares with the output of `make size` |
| `make gmid-plots` | gm/ID against ID/W and fT against gm/ID at tt from the tables of `make gmid`, one PNG file each per device, into doc/gmid/ihp-sg13g2/ and doc/gmid/sky130A/ |
| `make study` | the H2 and H3 leakage study of the model line, into doc/dsc_study/ (Leakage with and without rotation) |

## Command line

```
spectral-taps cells DESCRIPTION OUT
```

writes OUT/spice/CELL.spice, OUT/gds/CELL.gds and OUT/lef/CELL.lef for every cell of the description. The description gives W and L of every device and the finger widths of the line's row, and the crate chooses every finger count (Layout of line_pair). A kit name that the crate does not know, a missing or garbled description, a device below the kit's minimum size and a finger width off the kit's grid are refused with an error. The SKY130 kit (sky130A) is described for simulation only, without layers and rules, and a description on it is refused too.

```
spectral-taps characterize DESCRIPTION NETLIST... [--corner NAME]... [--vctrl VOLTS]... [--jobs N]
                           [--stages] [--starving-scale FACTOR] [--out FILE] [--run-dir FOLDER]
```

runs benches/cell_delay.sp on netlists that define rotation_switch and delay_cell, and writes the rising and falling delay of one switch and cell pair against vctrl into FILE (build/cell_delay/cell_delay.txt by default). The biases follow vctrl through the transfer and 2 kOhm planned for bias_gen, and ref toggles against the pair's input as at position 4. The corners, supplies, temperatures and model sections come from the kit description of DESCRIPTION. Without --vctrl the control window runs from 0.30 V to vdd - 0.30 V in 50 mV steps. Each corner steps down the window in its own run folders (FOLDER/CORNER/vctrl_X.XXX, each with its deck.spice, .spiceinit and ngspice.log), and --jobs corners run at once. The half period of a point is 1 ns times a power of two, at least four times the longest delay of the point before, and it is doubled until the output tap has settled, at most eight times (256 ns). Below the first point slower than 10 ns no point is run, and the table says so. For each reference frequency of the description (the lowest, the highest and their mean) the table gives the lock point, where the rising delay is T/8, found by three secant steps from the two points that bracket it, with the delay gain there; a lock point that is not within 0.5 % of T/8 after those steps is an error. --stages adds the delay of the switch and of each stage of delay_cell, through its internal nets n1, n2 and so on. --starving-scale writes a copy of the netlist with the starving devices of delay_cell scaled by FACTOR into FOLDER/netlists/ and runs that copy. A scaled device keeps its finger count while every finger stays between 0.30 um and the row's finger width in DESCRIPTION, and otherwise takes the smallest odd count that fits. A missing or garbled netlist, an ngspice error, a failed measure, a point that does not settle and a delay that is not positive (an inverting cell) end the command with an error, and no table is written.

```
spectral-taps deck DESCRIPTION DECK FOLDER
```

runs one ngspice deck in FOLDER with the kit's model path and OSDI libraries, one thread and a fixed seed, and prints every value that the deck printed as "name = number". An ngspice error or a failed measure is an error.

```
spectral-taps devices DESCRIPTION NETLIST CELL
```

counts the devices of subcircuit CELL in a flat netlist, such as the one that signoff extracts with Magic (one device per finger), and prints "extracted_devices = N". The limit is the cell's entry in the [device_budget] table of the description, and the sign-off row pair_devices runs the command on the extracted line_pair. A missing, empty or garbled netlist, a netlist without CELL, a cell without devices or without a budget, a device line of another model than the kit's two MOS models (a subcircuit instance, for example) and a count over the budget end the command with an error, and nothing is printed on stdout.

```
spectral-taps gmid KIT [--corner NAME]... [--jobs N] [--out FOLDER]
```

sweeps the NMOS and PMOS of a kit (ihp-sg13g2 or sky130A) at each corner and writes one gm/ID table per device and corner into FOLDER/MODEL_CORNER.txt (build/gmid/KIT by default). VGS runs from 0 to the corner's VDD in 10 mV steps at |VDS| = VDD/2, for every length of the kit's list, with one finger of the kit's sweep width (5 um). The NMOS has its source and bulk at ground. The PMOS has them at VDD and is swept with negative VGS and VDS, so that no junction is forward biased, and its table holds magnitudes. A row gives |VGS|, ID/W, gm/ID, gds/ID, Cgg/W, fT = gm/(2 pi Cgg) and |VTH|, where Cgg adds the overlap capacitances to the model's intrinsic one. Each table is one ngspice run in FOLDER/runs/MODEL_CORNER, with every length as a device of its own on the same nets, because loading the SKY130 library takes most of a run (about 20 s). A line is printed as each sweep ends and one line of figures per table at the end. An ngspice error and a missing, short or garbled output end the command with an error, and the failed table is not written.

```
spectral-taps plot-gmid FOLDER OUT
```

draws gm/ID against ID/W and fT against gm/ID, one line per length, for every table at tt in FOLDER, into OUT/MODEL_tt_gm_id.png and OUT/MODEL_tt_ft.png. The plots are drawn with plotters, whose labels take the font /usr/share/fonts/truetype/dejavu/DejaVuSans.ttf at run time, so that the crate builds without a font library. A missing font, a folder without a table at tt and a garbled table are errors.

```
spectral-taps pelgrom KIT [--samples N] [--jobs N] [--w UM] [--l UM] [--out FILE] [--run-dir FOLDER]
```

measures the Pelgrom coefficients of the kit's NMOS and PMOS by a Monte Carlo of single devices at tt with the kit's mismatch section, and writes them into FILE (build/pelgrom/KIT.txt by default). The N samples (default 40) of a device are N instances in one ngspice run in FOLDER/MODEL (build/pelgrom/KIT/ by default), and --jobs devices run at once. The sampled device is W 10 um by the kit's minimum length unless --w and --l are given. A line is printed as each device finishes, then the file. The method and the figures are in Mismatch of single devices. An unknown kit, an ngspice error, a failed measure and a missing or garbled value end the command with an error, and no file is written.

```
spectral-taps size KIT [--block FILE] [--gmid FOLDER] [--pelgrom FILE] [--out FOLDER]
```

sizes rotation_switch and delay_cell on KIT from the block description (designs/block.toml), the kit's gm/ID tables (build/gmid/KIT) and its Pelgrom coefficients (build/pelgrom/KIT.txt), and writes into FOLDER (build/size/KIT by default) the sized description KIT.toml, report.txt with the figures that decided each size, and locks.txt with the pair's lock points in the table model. It runs the charge devices at every corner and the trial pairs in ngspice, one run per corner for each step, in FOLDER/charges/ and FOLDER/pair/. The steps and the rules are in Sizing of the block from gm/ID tables. A missing or garbled table, coefficient file or block description, an ngspice error, a pair run that does not settle, a pair that misses the fast end, the slow end, the switch rule or the control window end the command with an error. A missed mismatch target is reported as missed in report.txt and judged by the tests.

```
spectral-taps bandwidth [--run-dir FOLDER]
```

sets the mixer bandwidth of the theory module, D frc with frc = 1 / (2 pi R C) from R = 5 kOhm and C = 10 pF (397.9 kHz at D = 1/8), beside an ngspice transient of benches/mixer_bandwidth.sp in FOLDER (build/bandwidth by default). The deck drives four eight-path networks of ideal switches and 10 pF capacitors from eight non-overlapping LO phases at 400 MHz, each with a tone at the LO plus an offset of 0, 300, 400 or 550 kHz, and prints the magnitude of bin 1 of the DFT of each network's eight capacitor voltages after six time constants. The -3 dB point is interpolated in dB against log frequency, and the command fails when the code's bandwidth lies more than 10 % from it or when the offsets do not bracket it. The fault bandwidth_d_dropped of the sign-off configuration runs it on a copy whose code leaves D out.

```
spectral-taps mc-taps-post [FILE]
```

is the post step of the mc_taps bench. It reads the tap times that the bench writes into its run folder (FILE, or taps.txt in $SIGNOFF_DIR) and prints spacing1_pct to spacing8_pct, h2_static_dbc, h2_dsc_dbc, h2_gain_db and h2_gain_met. The file holds a line `period T` and one line per measured period, `KIND STATE REF TAP0 ... TAP7`, with the rising edge of the reference on ref_line and of each tap in seconds:

| KIND | STATE | Period |
|---|---|---|
| live | 0 | the last cycle with the pump live |
| held | 0 to 7 | the first period of each state with the pump held |
| second | 1 | the second period of state 1 |

The spacings come from held state 0. The disturbance of the live pump (live less held state 0, position by position) is added to every state, and the change of state 1 from its first to its second period is added to states 1 to 7, before the states are averaged and the DFT is taken. h2_static_dbc is the H2 of state 0 with the pump disturbance, which is the live cycle itself, and h2_gain_met is 1 when the gain is at least 20 dB. A missing line or file, a line of another kind or state, a garbled number and a tap that does not rise after the one before it in the line, within two periods of the reference edge, end the command with an error and print no figure.

```
spectral-taps study [--lines N] [--seed S] [--out FOLDER]
```

computes the H2 and H3 leakage of a sine sampled by a model of the locked line against cell mismatch from 0.5 to 10 % of T/8, from state 0 alone and from the eight rotation states averaged, with an error of 0, 1 and 3 ps at position 0, and the median H2 gain for single errors of 0.5 to 2 ps at position 0 with cells at 2 and 3 % of T/8. N lines (default 300) are drawn once from seed S (default 1) and used at every point. It writes FOLDER/table.md and FOLDER/leakage.png (build/dsc_study by default) and prints the slopes, the gain at 4.5 % of T/8 and the table of single errors. The model and the figures are in Leakage with and without rotation. Zero lines, a seed that is not a whole number and a missing font are errors, and no table is left from an earlier run when the command fails.

```
spectral-taps tap-variance DESCRIPTION [--samples N] [--corner NAME] [--run-dir FOLDER]
```

compares the tap sigmas of a Monte Carlo of the schematic line with the tap-variance law, at the lowest reference frequency of the description. Each sample is a line of the description's pairs in rotation state 0, with bias sources of its own through the planned bias_gen transfer and 2 kOhm, and one rising edge runs down it. A search on the line without mismatch finds where the last tap lies one period after ref, and the line is run there and 3 mV either side. The samples (40 by default) then run as instances of one ngspice run at that point, with the mismatch section of the corner (tt by default), in FOLDER (build/tap_variance by default). Each sample is held at its own lock point along the parabola that the three runs without mismatch give each tap, and the law takes its cell sigma from the same samples. The command prints for every tap the measured sigma, the law's and the 95 % band of the measured one, then the cell sigma, the lock points, the residual of the hold, the time of every run and, for comparison, the pair mismatch of build/size/KIT/report.txt when that file is there. A tap whose law lies outside its band, an ngspice error, a missing or garbled measure (a tap that does not rise before the stop time among them) and a sample that locks outside the 3 mV of the runs without mismatch end the command with an error. The bench and its figures are in Tap spread of the line.

## Layout crates

GDS is written with gds21 and LEF with lef21, both from the Layout21 project on crates.io. Coordinates are integer nanometres, and the GDS dates are pinned to the epoch so that a rebuild gives the same file.

## Repository

| Path | Contents |
|---|---|
| src/kit/ | kit descriptions: devices, layers, the design rules used by the generators under their names in the kit's layout rules, the form of a device line, corners, model sections, OSDI libraries and the gm/ID sweep |
| src/netlist/ | circuits, the SPICE writer, a reader of SPICE subcircuits and a switch-level evaluator used by the tests |
| src/gmid/ | the gm/ID sweep, its tables and the look-up in them, the charge runs, and the Pelgrom coefficients with the Monte Carlo of single devices |
| src/size/ | sizing from the tables: the pair (delay_cell, rotation_switch, the pair bench), the loop (bias_gen, charge_pump, loop_cap) and the logic cells (ref_driver, feedback_mux, pulse_gen, pfd) |
| src/theory/ | the results of the reference used by the crate: the tap-variance law, the mixer bandwidth, the rotation schedule, the DFT and the harmonic leakage of a sampled sine, and the leakage study of a model line |
| src/bench/ | the ngspice runner, the delay characterization, the count of extracted devices, the bandwidth comparison, the Monte Carlo of the line against the tap-variance law and the post step of mc_taps |
| src/layout/ | the cell generator (transistor strips, taps, wells, routing channel) and the GDS writer |
| src/lef/ | the LEF writer |
| src/cells/ | the topology and floorplan of each cell |
| designs/ | block.toml, the block on every kit with the sizing rules, and ihp_sg13g2.toml, the sized description on SG13G2 that `make designs` writes |
| benches/ | ngspice decks for sign-off, characterization and the comparisons with the theory |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/cases/, tests/faults/ | own test inputs and the fault patches |
| doc/ | design review table, the theory of the reference in code, the first sizes, the characterization of the cells, the layout of line_pair, the sizing report with the gm/ID plots, the mismatch of single devices, the first sizes of the logic cells, the tap spread of the line and the leakage study with its generated table and plot |
