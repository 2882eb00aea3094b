# dufringsizer

dufringsizer sizes low-noise switched-capacitor delta-sigma loops built on ring amplifiers and proves each sized block on IHP SG13G2 at 1.2 V. Each block is sized and simulated at 1.2 V only, and no supply tolerance is claimed. At 1.08 V, ss, -40 C the ring amplifier's amplify loop limit-cycles after a full-scale step. The first product is the first integrator of a third-order noise-coupled feed-forward modulator with a passive-adder QNS SAR quantizer (Pan and San, A Noise Coupled ΔΣ AD Modulator Using Passive Adder Embedded Noise Shaping SAR Quantizer, §2 and §3).

The tool's first step is a phase-level behavioural model of that loop, dufringsizer.model, which settles the loop coefficients and the largest amplify-phase step that the first integrator must settle. Its notes are in doc/model/.

Its second step is the noise budget, dufringsizer.budget, which measures the excess noise of each switch network and the ring amplifier's noise by ngspice .noise at the nine points of the specification, sizes the sampling, DAC1, integrating and offset capacitors (cap_cmim) to 50 uVrms at the worst point, and writes trnoise sources for transient benches. Because trnoise does not repeat from its seed in this ngspice, it writes a trrandom twin of each source with the same white density, and every transient that makes a figure runs the trrandom twins with a fixed seed. Its amplifier line is the ring amplifier's noise on its final approach: a .noise of the amplify phase with stage 3 held at the current that it carries when the output enters its last millivolt in a noiseless transient, with the static rest-point line printed beside it. Its notes are in doc/budget/, with the comparison of that line against seeded transients at the eleven sizing points and the noise of clocked runs; the misses stay on signoff/pending.

The first cell through layout and sign-off is the pseudo-differential ring amplifier `ringamp`: two three-inverter cores with R_OS between the stage 2 drains, an offset capacitor C_C at each core input, and a resistive common-mode feedback that feeds the output common mode into the summing nodes, so it is referred to vcm. Its sizes are hand sizes for now, kept in design/integrator1.toml, which the schematic, the netlist and the layout all read.

## Getting started

Two commands on a fresh machine. Each installs its Python packages into a local virtual environment (.venv).

| Command | What it does |
|---|---|
| `make` | builds every netlist and layout from source and runs `signoff run signoff/integrator1.toml` |
| `make test` | writes the netlist that several tests simulate and runs the tests (pytest) |
| `make model` | runs the behavioural loop at its defaults (`dufringsizer model`, OSR 16, -4.32 dBFS) and prints the SNDR |
| `make budget` | runs the noise budget (`dufringsizer budget`), prints its table and writes the capacitor sizes into design/integrator1.toml |
| `make sizing` | runs the ring-amplifier sizing benches at the eleven sizing points, clocked operation among them, and prints their tables |

The project needs these tools on the machine: ngspice, KLayout, Magic, Netgen, xschem, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and the sign-off command `signoff`. `signoff` runs the kit's DRC and LVS, extracts parasitics, runs the project's benches on the extracted netlists at the corners and holds each figure against the specification table. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on signoff/pending.

The Makefile sets `PDK=ihp-sg13g2`, because `$PDK` defaults to another kit on these machines.

## Repository

| Folder | Holds |
|---|---|
| dufringsizer/ | the Python package (device rules, design file loader, schematic writer, the ngspice deck runner, command line) |
| dufringsizer/model/ | the behavioural model of the loop, its sympy transfers, the coefficient study and a packaged loop variant |
| dufringsizer/budget/ | the noise budget: its ngspice runs, lines, capacitor sizing, kT/C check, trnoise sources and figures |
| dufringsizer/layout/ | klayout.db device primitives, their test cells and the cell layout scripts |
| xschem/ | schematics and symbols |
| design/ | the design file with every size and value |
| benches/ | ngspice decks: ring-amplifier sizing runs and the noise budget's runs now, sign-off benches later |
| signoff/ | the sign-off configuration, the locked specification and the pending list |
| doc/ | design review table and design notes |
| tests/ | pytest, with tests/cases for the project's own inputs, tests/fixtures for files from elsewhere and tests/faults for planted patches |

## Specification and pending items

The specification is locked in signoff/integrator1.limits.toml, which signoff/integrator1.toml includes. signoff/pending lists every row, cell and fault of the requirements that is not met yet, and CI prints it. A release is cut only when it is empty.

## Development notes

- ngspice runs use one thread each (`OMP_NUM_THREADS=1`), one run folder per worker and fixed seeds. dufringsizer.runner writes every deck of the budget, the sizing runs and the kT/C check from its template, runs it in its own folder beside the kit's .spiceinit, and reads its figures, each of which must be printed exactly once. A run that takes more than 50 times its recorded seconds (at least 120 s) is stopped as hung and fails; the work itself is limited by counts of points, cycles and seeds.
- Every transistor is drawn with fingers of at most 5 um. dufringsizer.devices derives the finger count and refuses any size outside the lv model range or off the 5 nm grid, and both schematic and layout call it.
- `dufringsizer model` takes the loop from the [loop] section of design/integrator1.toml, with options for OSR, amplitude, input frequency, DWA, mismatch, seed, sample count and the first integrator's non-idealities, and `--plot` writes the spectrum. `make coefficients` reruns the coefficient study and writes the [loop] section, and `make model-report` regenerates doc/model/figures.md and its plots.
- `make budget` runs five decks at each of the nine points for each set of capacitors it tries: the switch, phi1 and reset decks, a noiseless one-cycle transient that finds where stage 3 stands on the final approach, and the phi1 deck again with stage 3 held there (0.3 to 4.4 s a deck on one thread, about 46 s a round with 3 workers). It stops after one round when the design file's sizes still meet the target, or when the search finds no set that would. `make ktc-check` is the prediction check's kT/C line, which the ktc_factor fault must fail. `make budget-trnoise`, `make amplifier-line` (the amplifier line against 128 seeded one-cycle transients at each of the eleven sizing points), `make clocked-noise` (16 seeds of ten clocked cycles at tt, 27 C and at the worst noise point) and `make budget-report` regenerate the transient comparisons and doc/budget/figures.md; they are not part of CI.
- `make model-benchmark` measured 2.8 to 3.5 M samples/s over five runs for 2^16 samples on one thread of the 2.0 GHz Xeon of the development machine. The kernel is compiled by numba.
- `make sizing` reruns the ring-amplifier sizing benches at the eleven points of doc/ringamp_sizing.md: the reset point, the step, three cycles, the loop-probe gain at two rest points, the common-mode deck twice and the clocked bench (16 cycles of a fixed step table, a twin with a stretched Φ1 and reset, and a settled-start run for each cycle), about 15 minutes with 3 workers. `make clocked-steps` writes the step table from the behavioural model. A point that fails is listed in the table with its reason while the other points go on, and the run then exits with an error. `make cmfb-noise` compares the resistive CMFB's .noise with its formula at tt, 27 C. `make schematic` writes the sizes of design/integrator1.toml into xschem/ringamp.sch. `make netlist`, `make sizing` and `make budget` refuse a schematic that disagrees with the design file, in any instance attribute or, once xschem has netlisted it, in any connection, parameter or instance.
- CI (.ci/run) installs the virtual environment, builds every view, runs `make test`, then runs `signoff run signoff/integrator1.toml` whole and fails unless the verdict is PASS or OPEN. A run of .ci/run on a clean clone with an empty HOME took 316 s on the 8-core development machine after the clocked benches and the final-approach line were added (168 s before them), of which the tests took 262 s (677 tests). The slowest tests run ngspice: the clocked sizing bench at tt, 27 C on a four-cycle table (56 s), three clocked noise runs of four cycles for the replay test (46 s, side by side), one budget round of nine points with its transient and held decks (38 s), the quiet common-mode deck (36 s), the budget's decks at tt, 27 C for the amplifier line's hand figure (12 s) and the release-capacitance check (12 s), on an otherwise idle machine. signoff took about 19 s (DRC 10 s, the ktc_factor fault 4 s), and the package installation (numba, sympy and matplotlib among them) most of the rest.
