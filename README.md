# spectral-taps

spectral-taps sizes, draws and checks the multiphase timing front end of one channel of an on-chip RF waveform sampler. The front end is an 8-tap delay-locked line whose delay cells are rotated through the line positions (delay spread cancellation, DSC), and it drives an 8-phase passive mixer. The block is described once in Rust and built on IHP SG13G2 at 1.2 V, with SKY130 at 1.8 V to follow.

The crate writes one SPICE subcircuit, one GDS and one LEF for every cell. Every device and wire is drawn by the crate's own generators in the kit's layers and rules, and no kit cell or PCell is copied or instantiated.

## Fresh machine

| Command | What it does |
|---|---|
| `make` | builds the crate and writes every cell's netlist, GDS and LEF into build/ (the main job) |
| `make check` | runs the crate's tests, builds the cells, prints the open rows of signoff/pending and runs `signoff run signoff/dll_sg13g2.toml` (the test command) |

The tools needed are Rust (cargo), ngspice 45, Magic, Netgen, KLayout, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`, which runs the kit's DRC deck, LVS with Magic and Netgen, extraction, the LEF checks, the specification's benches and the planted faults. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list, which is not a sign-off. `.ci/run` installs what the distribution provides, runs `make check` and prints its wall time per phase.

Other targets:

| Command | What it does |
|---|---|
| `make test` | the crate's tests and the Python tests of the testbench drivers, run again whenever a source, test, bench or description has changed |
| `make pending` | prints the open rows of signoff/pending |
| `make characterize` | delay of rotation_switch plus delay_cell against the control voltage at tt, ss_hot and ff_cold, on the netlists that signoff extracts (about 10 minutes) |

## Layout crates

GDS is written with gds21 and LEF with lef21, both from the Layout21 project on crates.io. Coordinates are integer nanometres, and the GDS dates are pinned to the epoch so that a rebuild gives the same file.

## Layout

| Path | Contents |
|---|---|
| src/kit/ | kit descriptions: devices, layers, the design rules used by the generators under their names in the kit's layout rules, corners and model sections |
| src/netlist/ | circuits, the SPICE writer and a switch-level evaluator used by the tests |
| src/layout/ | the cell generator (transistor strips, taps, wells, routing channel) and the GDS writer |
| src/lef/ | the LEF writer |
| src/cells/ | the topology and floorplan of each cell |
| designs/ | the block's description on each kit: frequency range and device sizes |
| benches/ | ngspice decks and their drivers |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/cases/, tests/faults/ | own test inputs and the fault patches |
| doc/ | design review table, the first sizes and the characterization of the cells |

## Command line

```
spectral-taps cells DESCRIPTION OUT
```

writes OUT/spice/CELL.spice, OUT/gds/CELL.gds and OUT/lef/CELL.lef for every cell of the description. A kit name that the crate does not know, a missing or garbled description and a device below the kit's minimum size are refused with an error.
