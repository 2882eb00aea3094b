# Ring amplifier hand sizing

The ring amplifier `ringamp` of the first integrator is a pair of three-inverter cores, one a half, each behind its offset capacitor C_C. The two outputs share a weak resistive common-mode feedback that is referred to vcm through the summing nodes, and the integrator around the cell carries a switched-capacitor common-mode charge correction that does the work of each cycle. The sizes below are hand sizes. They live in design/integrator1.toml, sections `[ringamp]` (the cell, from which the schematic and the layout are drawn) and `[correction]` (the branch, which the integrator benches draw until the integrator has a schematic), and the sizing tool will replace them.

![Differential output against its value at 200 ns after the phi1 edge, at the eleven points](ringamp_step.png)

At the eleven sizing points (`make sizing`, run of 2026-12-20 below): loop-probe gain 43.8 to 71.7 dB, under 55 dB at the four ff points; in clocked operation the reset limit-cycles after a full-scale Φ1 at eight points and leaves 7.1 to 29.6 mV at the input at the end of Φ2 against 0.2 mV, so each Φ1 carries up to 8.6 to 31.6 mV of memory; the error 9 ns after a step that follows the opposite full-scale step is within 1 mV only at ff, 27 C, worst a lag of 23.14 mV at ff, res wcs, 125 C (from a DC reset: within 1 mV at none, worst a lag of 19.38 mV there); pair current at most 484 uA over a cycle; correction of the output common mode 0.17 to 0.44 a cycle at the six points where one decay fits the quiet run, with a steady error within 6.5 mV at five of them and -10.7 mV at ff, 27 C; under full-scale steps the common mode drifts at ff, -40 C and ff, 27 C. A shorter R_OS lifts the ff gain but breaks the noise budget (R_OS with the weak CMFB, below).

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | summing nodes of the integrator, bottom plates of C_C |
| outp, outn | out | integrator outputs |
| phir | in | reset, high in Φ2 |
| vdd, vss | supply | 1.2 V and ground. The cell is sized and simulated at 1.2 V only, and no supply tolerance is claimed. At 1.08 V, ss, -40 C the amplify loop limit-cycles after a full-scale step. |

## Sizes

One half is listed. The other half is identical.

| Device | Kind | Size (um) | Fingers | Value |
|---|---|---|---|---|
| MR (reset switch) | sg13_lv_nmos | w 1.0, l 0.13 | 1 | |
| MP1 / MN1 | sg13_lv_pmos / sg13_lv_nmos | w 13.5 / 3.4, l 0.25 | 3 / 1 | |
| MP2 / MN2 | sg13_lv_pmos / sg13_lv_nmos | w 3.0 / 1.2, l 0.35 | 1 / 1 | |
| R_OS | rppd | 1 segment, w 0.5, l 48 | | 24.8 kOhm typ |
| MP3 / MN3 | sg13_lv_pmos / sg13_lv_nmos | w 1.5 / 0.75, l 0.13 | 1 / 1 | |
| R_S | rppd | 80 segments, each w 0.5, l 50 | | 2.07 MOhm typ |
| R_F | rppd | 80 segments, each w 0.5, l 50 | | 2.07 MOhm typ |
| C_C | cap_cmim | w 65.015, l 65.015 | | 6.35 pF typ |

The common-mode correction branch belongs to the integrator, not to the cell. Its four capacitors are in `[correction]`:

| Part | Kind | Size (um) | Count | Value |
|---|---|---|---|---|
| c_q | cap_cmim | w 18.205, l 18.205 | 4, two on each summing node | 0.5 pF typ, so cq = 1 pF a half |

Resistor and capacitor values follow the kit's model equations at the typical corner (260 Ohm per square of the width plus 6 nm, and 70 Ohm·um for the two heads of an rppd segment, in dufringsizer.devices.rppd_ohm; 1.5 fF/um² and 40 aF/um for cap_cmim). ngspice reads an 80-segment chain 1.2% lower at tt, 27 C (2.04 MOhm, `make cmfb-noise`).

We chose the sizes as follows:

- Stage 1 carries most of the current (119 uA a half at tt, 27 C). The pMOS is four times the nMOS, which puts the trip point at 0.58 to 0.60 V over the points. We kept l at 0.25 um. A 0.35 um stage 1 at the same current at ff, 125 C limit-cycled at the crossed point ss, res bcs, -40 C in the earlier cell (earlier runs below).
- Stage 2 is longer than stage 3. The 0.13 um stage 3 devices have the higher threshold, so the dead zone holds from ss, -40 C to ff, 125 C with one R_OS. The R_OS drop is 0.62 V at tt, 27 C (25.2 uA), 0.33 V at the crossed ss point and 0.83 V at the crossed ff point.
- Stage 3 is small on purpose. A 2.0 / 1.0 um stage 3 limit-cycled at the crossed ss point in the earlier cell.
- R_OS is 48 um long. With the weak resistive CMFB, R_S no longer sets the output resistance alone, and the gain at the ff points follows the depth of the dead zone: the loop-probe gain at ff, -40 C reads 43.8 dB at 48 um, 50.8 dB at 44 um and 58.6 dB at 40 um. A shallower dead zone also widens the rest-point loop, and the static noise lines of the budget follow: 50.1, 61.4 and 78.2 uVrms at ss, 125 C against the 60 uVrms row. We kept 48 um and list the gain as a miss (R_OS with the weak CMFB, below). None of the three limit-cycles in the step bench; before the branch, 44 um limit-cycled at the crossed ss point (earlier runs below).
- C_C is 6.35 pF, as set by the noise budget (`make budget`, see the noise budget notes). The plate of 4227 um² is under the 5625 um² limit of one MIM device.

## Common-mode feedback and correction

Each half holds its own summing node, so the output common mode integrates every common-mode charge on Ci, and something must correct it in every Φ1. Two paths do:

- **Resistive, weak.** R_S ties each output to the node cm, and R_F ties cm to each summing node. An output common-mode error δ drives δ / (R_S + R_F) into each summing node in Φ1, so the output is referred to vcm and not to the core trip point. At 2.07 MOhm each, one 9.7 ns Φ1 corrects α_R = T1 / ((R_S + R_F) Ci) = 0.07% of the error. The resistors are long on purpose: R_S loads each output differentially, and stage 3 rests in its dead zone with rest resistances of 1.1 to 52 MOhm, so a short R_S costs gain (at 517 kOhm the earlier cell's gain estimate from the step bench read 41.3 to 63.0 dB over the eleven points, `make sizing` at commit 7283bab).
- **Switched-capacitor, the per-cycle correction.** Two capacitors c_q hang on each summing node. Their driven plates are two shared nodes, qp and qn: in Φ1 qp takes outp and qn takes outn, and otherwise both rest at vcm (phase phi2, which falls after the summing-node switches open and rises after Φ1 has fallen). Each summing node therefore draws 2 c_q (vc - vcm) in Φ1, the output common mode only, and nothing for a differential signal. The noise sampled on qp and qn reaches both halves alike, so it is common mode. Charge conservation at the summing node gives the correction a cycle

  α = (2 c_q + T1 / (R_S + R_F)) / (Ci + 2 c_q + T1 / (R_S + R_F)) = 0.200 at 2 c_q = 1 pF and Ci = 4 pF,

  and a stated disturbance q a cycle (4 fC, a 1 mV reference common-mode error on 31 Cu) moves the common mode by d = q / (Ci + 2 c_q) a cycle, so the steady error d / α is about q / 2c_q, 4 mV for 4 fC. The inputs must carry vcm as their common mode. An input common-mode offset ΔV is such a disturbance, q = Cs ΔV a cycle, which the branch leaves as an output common-mode error q / 2c_q = 3.45 ΔV with the design file's capacitors (Cs = 3.451 pF, c_q = 0.5 pF), so the 20 mV of the cm_error row can hold only for an input common mode within 5.8 mV of vcm. The sizing bound is α ≥ 0.1 at every point with a steady error of at most 10 mV (architecture, first integrator; design review C3 and its amendment).

The extra capacitance on the summing node lowers the feedback factor of Φ1 from 4 / 12.3 to 4 / 13.3 in the bench network, and the driven plates load the outputs in Φ1. c_q was chosen from four sizes at three points:

| c_q each (cq a half) | α by hand | tt 27 C: error at 9 ns (mV) | tt 27 C: quiet α, steady (mV) | tt 27 C: signal steady (mV) | ff 27 C: error at 9 ns (mV) | ff 27 C: quiet α, steady (mV) | ff 27 C: signal steady, measured (mV) | ss res bcs -40 C: error at 9 ns (mV) |
|---|---|---|---|---|---|---|---|---|
| 0.25 pF (0.5 pF) | 0.112 | +0.22 | 0.090, -9.9 | -13.8 | +4.03 | 0.152, -17.0 | no single decay, -14.0 | +21.81 |
| 0.375 pF (0.75 pF) | 0.158 | +1.24 | 0.129, -8.2 | -9.0 | +3.24 | 0.212, -12.7 | -216.3, -17.6 | +17.67 |
| 0.5 pF (1 pF), chosen | 0.200 | +2.19 | 0.171, -6.5 | -8.4 | +2.20 | 0.257, -10.7 | -58.3, -20.6 | +8.92 |
| 0.75 pF (1.5 pF) | 0.273 | +3.16 | 0.218, -5.3 | -5.3 | -0.85 | 0.319, -8.6 | -21.8, -17.8 | -12.10 |

Made by `.venv/bin/python -m dufringsizer.ringamp --name cqNN --set c_q.w=W --set c_q.l=W --points tt_27 ff_27 ss_resbcs_m40` with W = 12.86, 15.76 and 22.31 um (runs of 2026-12-20, 112 to 119 s each with 3 workers); the 0.5 pF row is the results table below. The crossed ss point has no single decay of the common mode in any of them, and none limit-cycles in the step bench.

0.25 pF misses α ≥ 0.1 in the quiet run at tt, 27 C. Each step of c_q raises α and lowers the quiet steady error, which meets 10 mV at ff, 27 C only at 0.75 pF. The branch is also extra capacitance on each summing node and each output, and it moves the error at 9 ns: the cold ring of the crossed ss point shrinks from +21.8 to +8.9 mV at 0.5 pF and overshoots to -12.1 mV at 0.75 pF, while tt, 27 C grows from +0.2 to +3.2 mV. We kept 0.5 pF, the smallest worst error of the three points, with α twice the bound. The noise budget does not carry the branch yet: 1 pF a half raises g, the gain from the summing node to the input, from 2.08 to 2.33 in the bench network (1.5 pF: 2.45), and with it the C_C and amplifier lines, which already fill the 50 uVrms target at ss, 125 C. The trade belongs to the sizing search, with the budget carrying the branch.

## Testbenches

The decks are in benches/sizing/ and run with the kit's corner libraries (cornerMOSlv, cornerRES, cornerCAP) on the netlist that xschem writes from xschem/ringamp.sch. dufringsizer.runner writes each deck from its template, runs it in its own folder under build/sizing/ with one thread and the kit's .spiceinit, and reads its figures from the log. A figure must be printed exactly once, so a log that holds a stale and a fresh print of the same name is refused.

- ringamp_reset.sp holds both summing nodes at 0.6 V with phir high, so each core sits in unity feedback through its reset switch. It reports the stage currents, the stage 3 gate voltages against the model thresholds, the stage 3 rest output resistance and the supply current.
- ringamp_step.sp starts from that reset state. The reset switch opens at 1.0 ns, the summing nodes are released at 1.2 ns, the driven plates of the correction branch at 1.3 ns, and Φ1 starts at 1.5 ns. Each half has ideal capacitors: Cs = 4 pF from a source that steps by 0.15 V, Ci = 4 pF, 31 Cu = 4 pF to vcm, 0.3 pF of parasitic at the summing node, the two c_q of the branch and 1 pF of load at the output. The differential output steps by 0.3 V. The error is taken 9 ns after the Φ1 edge against the value 200 ns after it. The settling time is the time after the Φ1 edge from which the differential output stays within 1 mV of the last sample of the run, 200.5 ns after the edge.
- ringamp_cycle.sp runs three reset and amplify cycles at 50 MS/s with the same step in every Φ1, the correction branch switched as in the integrator, and averages the supply current over the third cycle, 41 to 61 ns.
- ringamp_loopgain.sp reads the loop-probe gain of the amplify configuration. The loop is broken at each core output: the amplifier side keeps the 1 pF load and the cell's own R_S, and the feedback side carries Ci and the correction branch and takes the AC test signal through 1 F. DC-only inductors of 1e12 H hold the rest point: core output to feedback side, core output to core input, and summing node to vcm. A DC source in series with the core-output-to-core-input path sets the rest point: zero for the zero-signal point, where the core sits at its trip point as in reset, and the step bench's final output against the reset output for the step point, where each output sits where the 0.3 V step ends (about 16 mV of common mode apart from the zero-signal point). At each point the gain is the differential output over the differential summing node, read as the top of its flat part between 100 Hz and 1 MHz. The flat part has two ends: below, the summing node reaches the core input through C_C, which the reset switch's off-resistance loads, so the gain falls below a corner that rises with leakage (at ff, 125 C the gain of the step rest point reads 54.50 dB at its top near 2.5 kHz, 54.38 dB at 333 Hz and 53.37 dB at 100 Hz); above, the output node makes the first pole. The runner reads each curve again from the deck's wrdata file and requires the gain to fall by at most 0.1 dB at a third of and at three times the frequency of its top, and the first pole (3 dB down) to lie at least 30 times above it. Over the points the top lies at 0.1 to 4.0 kHz and the pole at 67 to 203 kHz, at least 37 times higher. dc_gain_db is the worse of the two rest points. The deck stops on any gmin or source stepping note of its operating points, which the transient decks may show at their first point.
- ringamp_cm.sp is the delaying integrator with Ci open at its output side outside Φ1 and the correction branch. In the first reset each Ci output plate is tied to vcm + 30 mV, the stated start offset, and every period 4 fC goes into each summing node just after the summing-node switches open. It runs 16 periods of 20 ns and reads the output common mode 0.1 ns before Φ1 starts to fall in each. It runs twice. The signal run takes a full-scale step in every Φ1, each of the opposite sign to the one before (the first one half a step, so the differential output alternates between -0.15 and +0.15 V). The quiet run takes half a step each way in the first two periods and then no signal. Each run is fitted over periods 4 to 16 (the first three are start-up, the first of them from a DC reset) with e[n+1] = (1 - α) e[n] + d + δ (-1)^n, where δ takes what alternates with the sign of the step. Its steady error is the larger of d/α ∓ δ/(2 - α), the measured worst is the largest error of the last four periods, and the common-mode figure is the larger of the two. Where the fit leaves more than a quarter of the rms change a period, or the fitted periods span less than 0.5 mV, no single decay describes the common mode: the table says so and the point misses.
- ringamp_clocked.sp runs reset and amplify cycles of a delaying integrator from a fixed step table, with a twin whose second Φ1 and reset are stretched and one settled-start run a cycle (Clocked operation, below).
- ringamp_cmfb_noise.sp holds every node of the cell at 0 V (supply included, so no device conducts and no junction is forward biased), holds the outputs and the summing nodes with sources, and reads by .noise the differential current into the summing nodes from 1 kHz to 10 GHz. A 0.1 V step on both outputs gives R_S and R_F. `make cmfb-noise` compares the density with 8 kT / R_F, and the in-band line with the formula 8 α_R kT Ci / (Cs² OSR) of the architecture.

The capacitors and the input step of the step, cycle, loop-gain and common-mode decks are written into them by `dufringsizer.ringamp` from one table (`STEP_BENCH`) and c_q of the design file, which also give the 0.3 V step and the feedback factor of 4 / 13.3 that the gain estimate of the step bench uses. That estimate is the open-loop gain that the long-phase output implies at that feedback factor (at tt, 27 C 0.29909 V leaves 0.909 mV, so A = 0.29909 / (0.000909 × 0.3007) = 1094, or 60.8 dB). It is a second look at the gain from a large step and not the loop-probe figure of the specification, which the loop-gain deck reads.

Every figure that the table takes from a deck is read a second time from the waveform that the same deck writes (step.txt, cycle.txt and the two cm files, with v(phi1) in each). The Φ1 edge is found in that waveform, as the start of the linear ramp through its 10% and 90% crossings. The error is recomputed 9 ns after the edge against the output 200 ns after it, the rest current of the amplify phase 200 ns after it, and the tail over 100 to 200 ns after it. The cycle current is averaged again over its window, which must span whole Φ1 periods of the waveform. The common-mode runs print their first and last reading, which the fit's reading of the waveform must repeat, and the waveform must hold exactly 16 ends of Φ1. A deck whose measurement times have moved off the edge therefore fails its point. The error must agree within 0.01 mV and 0.1%, the currents within 0.01 uA and 0.1%, and the tail within 0.01 mV and 1%.

A point is refused, rather than tabulated, in the cases below. The other points still run, and the table and build/sizing/results.json carry the refused point with its reason, but the run exits with an error:

- the differential output over the last third of the run (the middle of its range, about which a limit cycle swings) is not within 10% of the 0.3 V step, so a dead or stuck amplifier cannot read 0 ns and 0 mV;
- ngspice prints a figure that is not a finite number, prints a name twice, reports trouble (a singular matrix, a time step too small, gmin stepping), exits with an error, or leaves a figure out;
- a figure of the deck disagrees with its second reading from the waveform;
- the loop-gain deck does not put its zero-signal outputs on the reset deck's outputs or its step outputs where the step bench ends, each within 1 mV, a DC-only path leaves more than 1 mV across itself, its operating point needs gmin or source stepping, or its gain has no flat part with the first pole 30 times above its top;
- ngspice runs more than 50 times its recorded seconds (at least 120 s), so it is taken as hung and stopped. This guard only catches a hang, because every run is limited by its count of points and cycles.

A limit cycle is read over the last 100 ns on the differential output, the common mode and each output. The waveform is cut into monotonic moves of at least 1 mV, and three or more moves mark a limit cycle. A creep towards the final value makes one move and a single overshoot two, so neither counts. The moves are counted again with the straight-line fit of the tail taken out, so that an oscillation riding on a steady creep is seen, and there five or more mark a limit cycle, because the fit bends a lone overshoot into as many as four. An oscillation slower than the 100 ns window (a period above about 70 ns) is not told from a creep, and a tail that wanders by several millivolts without oscillating is not marked; both show in the settling time instead. The differential peak-to-peak alone cannot see a common-mode oscillation, and it would call the end of a slow creep an oscillation (one probe at ff, res wcs, 125 C read 1.26 mV of creep in the tail).

Before any run the schematic is checked against the design file twice. Every attribute of every device instance must equal the one the design implies (the rppd bend count b among them, which the kit's LVS setup drops), and no instance may be extra or missing. After xschem has written the netlist, every instance line is compared with the netlist that the design implies, nets, model and every parameter. A schematic that disagrees stops the run before any point starts.

## Results

Made by `make sizing` (`.venv/bin/python -m dufringsizer.ringamp`, run of 2026-12-20 with the design file of this commit, 11 points in 897 s with 3 workers, each point about 220 to 250 s on one thread: step 22 to 33 s, cycle 10 to 16 s, each common-mode run 24 to 47 s, the clocked run 28 to 43 s, its twin 27 to 42 s, each of the 16 settled-start runs 2.7 to 3.6 s, the rest under 1 s), and the plots by `make sizing-figure` from the same run. The design is the one of the earlier run of 2026-12-20 (424 s), whose step, gain and common-mode figures this run repeats to the last digit. Every figure of a deck is read a second time from its waveform. Currents and voltages are those of the p half, and the n half reads the same in the reset state.

| Point | MOS, res, cap, temp | I1 (uA) | I2 (uA) | I3 (uA) | MN3 Vgs / Vth (V) | MP3 Vsg / Vth (V) | ro3 (kOhm) | Error at 9 ns (mV) | Settled to 1 mV (ns) | Tail p-p, diff / cm (mV) | Static pair (uA) | Cycle pair (uA) | Long-phase output (V) | Gain estimate (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_m40 | tt, typ, typ, -40 C | 105.0 | 23.6 | 0.01 | 0.331 / 0.481 | 0.295 / 0.454 | 39154 | -3.26 | 13.0 | 0.17 / 0.06 | 257 | 336 | 0.2989 | 59.2 |
| tt_27 | tt, typ, typ, 27 C | 118.6 | 25.2 | 0.05 | 0.309 / 0.458 | 0.273 / 0.414 | 9448 | +2.19 | 12.4 | 0.24 / 0.07 | 288 | 360 | 0.2991 | 60.8 |
| tt_125 | tt, typ, typ, 125 C | 140.3 | 27.3 | 0.27 | 0.281 / 0.413 | 0.236 / 0.345 | 1955 | -2.34 | 40.0 | 0.27 / 0.02 | 336 | 374 | 0.2989 | 59.2 |
| ss_m40 | ss, wcs, wcs, -40 C | 63.5 | 15.0 | 0.01 | 0.411 / 0.531 | 0.388 / 0.520 | 29867 | -2.69 | 21.5 | 0.09 / 0.06 | 157 | 240 | 0.2994 | 65.0 |
| ss_27 | ss, wcs, wcs, 27 C | 76.6 | 17.1 | 0.05 | 0.382 / 0.511 | 0.356 / 0.482 | 9450 | -9.28 | 16.7 | 0.12 / 0.07 | 188 | 269 | 0.2996 | 67.0 |
| ss_125 | ss, wcs, wcs, 125 C | 98.6 | 20.6 | 0.17 | 0.336 / 0.468 | 0.299 / 0.415 | 2914 | +5.21 | 12.3 | 0.13 / 0.03 | 239 | 291 | 0.2995 | 66.1 |
| ff_m40 | ff, bcs, bcs, -40 C | 162.3 | 33.5 | 0.01 | 0.262 / 0.424 | 0.205 / 0.393 | 51634 | +7.98 | 78.6 | 0.41 / 0.20 | 392 | 445 | 0.2966 | 49.3 |
| ff_27 | ff, bcs, bcs, 27 C | 173.8 | 33.7 | 0.06 | 0.251 / 0.400 | 0.204 / 0.351 | 8178 | +2.20 | 17.9 | 0.50 / 0.09 | 415 | 464 | 0.2974 | 51.6 |
| ff_125 | ff, bcs, bcs, 125 C | 191.7 | 33.7 | 0.49 | 0.248 / 0.354 | 0.192 / 0.281 | 1114 | -12.78 | 75.5 | 0.53 / 0.03 | 452 | 484 | 0.2979 | 53.5 |
| ss_resbcs_m40 | ss, bcs, wcs, -40 C | 63.5 | 15.2 | 0.04 | 0.442 / 0.531 | 0.425 / 0.520 | 8657 | +8.92 | 31.0 | 0.07 / 0.07 | 158 | 241 | 0.2997 | 70.2 |
| ff_reswcs_125 | ff, wcs, bcs, 125 C | 191.4 | 30.4 | 0.24 | 0.211 / 0.354 | 0.154 / 0.281 | 2287 | -19.38 | 152.9 | 2.99 / 0.55 | 444 | 474 | 0.2950 | 45.8 |

Both stage 3 gates sit below threshold at every point, by 0.09 to 0.19 V, and no point shows a limit cycle in the step bench. The crossed ff point still creeps in the tail (2.99 mV differential over the last 100 ns, one move), and settles to 1 mV only after 153 ns. The pair draws at most 452 uA static and 484 uA averaged over a cycle, both at ff, 125 C.

| Point | MOS, res, cap, temp | Error at 9 ns (mV) | Loop-probe gain, zero / step (dB) | dc_gain_db (dB) | Core, zero: probe / hand (dB) | First pole, zero (kHz) | alpha by hand | Quiet: alpha, d (mV), steady (mV), measured (mV) | Signal: alpha, d (mV), steady (mV), measured (mV) | Misses |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_m40 | tt, typ, typ, -40 C | -3.26 | 55.8 / 65.4 | 55.8 | 56.1 / 56.1 | 73 | 0.200 | no single decay: 0.247, -0.52, -2.3, -1.8 | 0.207, +0.34, +1.7, +3.2 | clocked error at 9 ns +2.76 mV; reset residue +11.45 mV; limit cycle in reset; quiet common mode, no single decay: 0.54 mV rms of fit against 1.7 mV rms of change |
| tt_27 | tt, typ, typ, 27 C | +2.19 | 62.0 / 63.2 | 62.0 | 62.3 / 62.3 | 83 | 0.200 | 0.171, -0.89, -6.5, -5.5 | 0.172, -1.45, -8.4, -6.4 | clocked error at 9 ns -3.82 mV; reset residue -17.33 mV; limit cycle in reset |
| tt_125 | tt, typ, typ, 125 C | -2.34 | 60.7 / 60.6 | 60.6 | 61.0 / 60.8 | 138 | 0.200 | 0.379, -1.46, -3.9, -3.8 | 0.141, -0.73, -5.4, -2.2 | clocked error at 9 ns +5.73 mV; reset residue +21.90 mV |
| ss_m40 | ss, wcs, wcs, -40 C | -2.69 | 63.3 / 70.9 | 63.3 | 63.6 / 63.6 | 67 | 0.200 | no single decay: 0.125, -0.85, -7.2, -3.4 | no single decay: 0.655, +0.21, +0.6, -4.4 | clocked error at 9 ns -15.35 mV; reset residue +7.11 mV; limit cycle in reset; quiet common mode, no single decay: 1.1 mV rms of fit against 1.9 mV rms of change; signal common mode, no single decay: 3.6 mV rms of fit against 4.4 mV rms of change |
| ss_27 | ss, wcs, wcs, 27 C | -9.28 | 68.8 / 70.0 | 68.8 | 69.1 / 69.1 | 77 | 0.200 | no single decay: 0.160, -0.70, -4.6, -2.7 | 0.176, -2.00, -11.4, -9.4 | clocked error at 9 ns -4.27 mV; reset residue +9.29 mV; limit cycle in reset; quiet common mode, no single decay: 0.44 mV rms of fit against 1.4 mV rms of change |
| ss_125 | ss, wcs, wcs, 125 C | +5.21 | 68.3 / 68.0 | 68.0 | 68.5 / 68.5 | 109 | 0.200 | 0.233, -1.26, -5.4, -4.7 | 0.192, -1.37, -7.1, -6.0 | clocked error at 9 ns -1.70 mV; reset residue -8.22 mV; limit cycle in reset |
| ff_m40 | ff, bcs, bcs, -40 C | +7.98 | 43.8 / 56.8 | 43.8 | 44.2 / 43.0 | 79 | 0.200 | no single decay: 0.156, -1.99, -13.2, -9.9 | 0.088, -4.30, -49.1, -28.6 | clocked error at 9 ns -3.21 mV; reset residue -22.44 mV; limit cycle in reset; loop-probe gain 43.8 dB; quiet common mode, no single decay: 0.71 mV rms of fit against 2.2 mV rms of change; signal common-mode error -49.1 mV |
| ff_27 | ff, bcs, bcs, 27 C | +2.20 | 52.9 / 54.4 | 52.9 | 53.2 / 52.5 | 93 | 0.200 | 0.257, -2.72, -10.7, -9.7 | 0.053, -3.09, -58.3, -20.6 | reset residue -23.98 mV; limit cycle in reset; loop-probe gain 52.9 dB; quiet steady common-mode error -10.7 mV; signal common-mode error -58.3 mV |
| ff_125 | ff, bcs, bcs, 125 C | -12.78 | 54.6 / 54.5 | 54.5 | 54.9 / 54.2 | 199 | 0.200 | 0.390, -0.27, -0.7, -0.6 | 0.138, -1.55, -11.9, -8.0 | clocked error at 9 ns +15.49 mV; reset residue +28.59 mV; loop-probe gain 54.5 dB |
| ss_resbcs_m40 | ss, bcs, wcs, -40 C | +8.92 | 71.7 / 73.5 | 71.7 | 72.0 / 72.0 | 92 | 0.200 | no single decay: 0.305, -1.85, -7.0, -11.7 | no single decay: 0.373, +2.82, +8.4, +7.2 | clocked error at 9 ns -1.93 mV; reset residue +8.18 mV; limit cycle in reset; quiet common mode, no single decay: 4.1 mV rms of fit against 5 mV rms of change; signal common mode, no single decay: 5.7 mV rms of fit against 6.7 mV rms of change |
| ff_reswcs_125 | ff, wcs, bcs, 125 C | -19.38 | 49.3 / 49.3 | 49.3 | 49.6 / 48.5 | 122 | 0.200 | 0.437, -0.05, -0.1, -0.0 | no single decay: 0.153, -1.42, -9.9, -7.6 | clocked error at 9 ns +23.14 mV; reset residue +29.57 mV; loop-probe gain 49.3 dB; signal common mode, no single decay: 0.63 mV rms of fit against 2.1 mV rms of change |

The gain columns are the loop-probe deck's, the common-mode columns those of the fits described under Testbenches; "no single decay" gives the fit's figures for reference but counts as a miss. The misses column applies the sizing bounds: the clocked bounds of the next section (1 mV at 9 ns after the opposite full-scale step, 0.2 mV of reset residue, no limit cycle in either phase), 55 dB, and for the quiet run α ≥ 0.1 and a steady error of at most 10 mV; the signal run is held to the cm_error row's 20 mV. The error of the step from a DC reset is printed for comparison and no longer bounded, because it is read against the wrong reference (design review N2).


## Clocked operation

![Core input in the twin's long reset after a full-scale phi1, and the memory of each cycle, at the eleven points](ringamp_clocked.png)

| Point | MOS, res, cap, temp | Error at 9 ns from a DC reset (mV) | Clocked error at 9 ns (mV) | Reset residue, input-referred (mV, cycle) | Residue, core-input cm (mV) | Long reset, core input p-p diff / cm (mV) | Long reset, outputs p-p diff / cm (mV) | Long phi1, outputs p-p diff / cm (mV) | Memory, worst (mV, cycle) | Memory spread (mV) | Clocked misses |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_m40 | tt, typ, typ, -40 C | -3.26 | +2.76 | +11.45 (3) | +1.83 | 19.54 / 8.81 | 1558.96 / 388.21, limit cycle | 0.12 / 0.06 | -13.13 (5) | 21.86 | clocked error at 9 ns +2.76 mV; reset residue +11.45 mV; limit cycle in reset |
| tt_27 | tt, typ, typ, 27 C | +2.19 | -3.82 | -17.33 (2) | +1.91 | 25.20 / 12.22 | 1339.32 / 454.64, limit cycle | 0.12 / 0.07 | +19.89 (2) | 37.41 | clocked error at 9 ns -3.82 mV; reset residue -17.33 mV; limit cycle in reset |
| tt_125 | tt, typ, typ, 125 C | -2.34 | +5.73 | +21.90 (3) | -1.49 | 0.92 / 0.31 | 4.20 / 1.52 | 0.18 / 0.00 | -25.07 (3) | 43.73 | clocked error at 9 ns +5.73 mV; reset residue +21.90 mV |
| ss_m40 | ss, wcs, wcs, -40 C | -2.69 | -15.35 | +7.11 (2) | -1.25 | 11.54 / 6.54 | 1523.78 / 433.46, limit cycle | 0.15 / 0.05 | -15.55 (2) | 21.88 | clocked error at 9 ns -15.35 mV; reset residue +7.11 mV; limit cycle in reset |
| ss_27 | ss, wcs, wcs, 27 C | -9.28 | -4.27 | +9.29 (4) | -1.35 | 18.11 / 5.28 | 1585.08 / 306.50, limit cycle | 0.17 / 0.05 | +10.29 (15) | 19.72 | clocked error at 9 ns -4.27 mV; reset residue +9.29 mV; limit cycle in reset |
| ss_125 | ss, wcs, wcs, 125 C | +5.21 | -1.70 | -8.22 (3) | -1.89 | 22.76 / 8.95 | 1178.63 / 338.90, limit cycle | 0.19 / 0.00 | -8.56 (6) | 16.75 | clocked error at 9 ns -1.70 mV; reset residue -8.22 mV; limit cycle in reset |
| ff_m40 | ff, bcs, bcs, -40 C | +7.98 | -3.21 | -22.44 (2) | +3.41 | 29.34 / 9.91 | 1519.08 / 315.09, limit cycle | 0.15 / 0.08 | +28.34 (2) | 43.12 | clocked error at 9 ns -3.21 mV; reset residue -22.44 mV; limit cycle in reset |
| ff_27 | ff, bcs, bcs, 27 C | +2.20 | +0.03 | -23.98 (2) | +3.48 | 33.80 / 8.63 | 1230.46 / 193.19, limit cycle | 0.59 / 0.10 | +26.60 (2) | 41.98 | reset residue -23.98 mV; limit cycle in reset |
| ff_125 | ff, bcs, bcs, 125 C | -12.78 | +15.49 | +28.59 (3) | +2.97 | 0.07 / 0.00 | 0.03 / 0.00 | 0.30 / 0.02 | -30.69 (3) | 60.67 | clocked error at 9 ns +15.49 mV; reset residue +28.59 mV |
| ss_resbcs_m40 | ss, bcs, wcs, -40 C | +8.92 | -1.93 | +8.18 (9) | -1.74 | 11.82 / 4.89 | 1590.53 / 391.46, limit cycle | 0.09 / 0.05 | +18.20 (3) | 30.05 | clocked error at 9 ns -1.93 mV; reset residue +8.18 mV; limit cycle in reset |
| ff_reswcs_125 | ff, wcs, bcs, 125 C | -19.38 | +23.14 | +29.57 (3) | +2.72 | 0.22 / 0.02 | 0.18 / 0.02 | 3.01 / 0.53 | -31.62 (3) | 50.32 | clocked error at 9 ns +23.14 mV; reset residue +29.57 mV |

The clocked bench shows what the step bench, which starts from a DC reset, cannot. After a full-scale Φ1 the reset loop limit-cycles at eight of the eleven points: the core input swings 12 to 34 mV peak to peak differentially, with a period near 15 ns at tt, 27 C, and the outputs, tied to the core inputs through the 1 um reset switch, swing 1.2 to 1.6 V. Only tt, 125 C, ff, 125 C and the crossed ff point settle in the long reset, and there the reset is too slow instead: at the end of the 9.3 ns reset the core input is still 22 to 30 mV off at the input (9 to 13 mV at the core input). The residue misses the 0.2 mV bound at every point by a factor of 35 to 150. Each Φ1 therefore carries memory of the one before: against the same step from a settled start, the Φ1 charge of the table's cycles reads up to ±8.6 to ±31.6 mV at the input. At eight points the worst cycle is the second or third, just after the full-scale steps, and the model's small steps still read several millivolts. The 9 ns error of the step that follows the opposite full-scale step reads -15.35 to +23.14 mV and meets 1 mV only at ff, 27 C (+0.03 mV). That step falls, where the DC-reset step rises, so the same lag reads with the opposite sign. Taken in the sense of each step, the clocked error is larger than the DC-reset one at five points and smaller at six: at tt, 27 C 3.82 against 2.19 mV of overshoot, at ss, -40 C 15.35 mV of overshoot against 2.69 mV of lag, and at the crossed ff point 23.14 against 19.38 mV of lag. No point limit-cycles in the long Φ1. These are the findings of review K1 on this cell; the reset structure is the next issue.

- **Bench.** ringamp_clocked.sp is the delaying integrator of the common-mode deck (Ci open at its output side outside Φ1, the correction branch, the bench capacitors and 1 pF of load) without the injected charge, driven by pwl clocks and Cs bottom plates that dufringsizer/clocked.py writes from a schedule of cycles. Each cycle keeps the clocks of the other sizing decks (reset opens, then the summing-node switches, then the correction plates leave vcm, and Φ1 rises 0.5 ns after the reset opened; 9.7 ns of Φ1 and 9.8 ns from its fall to the next reset opening), and a stretched phase only moves the later edges. The deck writes the outputs, the summing nodes, the core inputs (xdut.ap and xdut.an), the Ci plates and both clocks.
- **Step table.** benches/sizing/clocked_steps.csv holds the target of Ci after each Φ1: +0.3 V, -0.3 V (the opposite full-scale step, a charge of -0.6 V), then 14 cycles of the behavioural model's first-integrator output at -4.32 dBFS and 1.55 MHz, the tone of the largest Φ1 step, taken after the model's most negative output so that the first model step is close to its own. `make clocked-steps` (`python -m dufringsizer.clocked --write-steps`) writes it, and a test requires the committed file to be the generator's output.
- **Runs.** Each point runs the table once (the clocked run, 16 cycles), a twin of its first two cycles whose second Φ1 and the reset after it are stretched to 200 ns, and one settled-start run a cycle: a DC reset with Ci already at the previous target and the cycle's charge step. The first cycle's settled-start run must repeat the clocked run's first cycle within 0.01 mV, because both start from the same DC reset; it did at every point within 1e-4 mV.
- **Reset residue.** The differential core input 0.05 ns before each reset opens, from the second cycle on, against its value at 0.5 ns (the DC reset), referred to the input through g = (Cs + 31 Cu + Cp + 2 c_q) / Cs = 2.325 of the bench network. The worst cycle is printed; the core-input common mode beside it is not referred.
- **Limit cycles.** The moves of the step bench's tail (three moves of 1 mV, or five with the line fit taken out) are counted over the last 100 ns of the twin's long Φ1 on each output, their difference and common mode, and over the last 100 ns of the long reset on the same four signals and on the core inputs.
- **Memory.** The change of the differential Ci over each Φ1 against the change of its settled-start run, referred to the input by Ci / Cs. The worst cycle and the spread over cycles 2 to 16 are printed.
- **Clocked 9 ns error.** The twin's differential output 9 ns after the second Φ1 edge against the value 0.1 ns before its stretched Φ1 ends, 200 ns after the edge. The clocked run must read the same output 9 ns after that edge within 20 uV, since the two share their history until then.
- **Second readings.** The clocked run and the twin print Ci at the end of the first and the last Φ1, which the waveform must repeat within 1 uV, and the Φ1 rises of each waveform must fall on the schedule within 0.01 ns. tests/test_clocked.py runs the bench at tt, 27 C on a four-cycle table and repeats the first residue and the second cycle's memory by hand from the waveform files (g from the bench capacitors, the reset opening and the Φ1 fall found by a threshold), within 2%.

## Loop-probe gain

The loop-probe gain (dc_gain_db, the worse of the two rest points) is 43.8 dB at ff, -40 C, 49.3 dB at ff, res wcs, 125 C, 52.9 and 54.5 dB at ff, 27 C and ff, 125 C, and 55.8 to 71.7 dB at the other seven points. The zero-signal rest point is the worse one wherever they differ by more than 0.3 dB: at the cold points stage 3 rests deepest in its dead zone there, and the step point reads 7.6 to 13.1 dB more at tt, ss and ff, -40 C.

The hand product of the three stages' gm / (gds + load) of the p half, from the reset deck's operating point (the zero-signal rest point) with R_S as stage 3's load, is printed beside the deck's gain from core input to output. At tt, 27 C the stages give 26.6, 11.7 and 4.2, a product of 62.26 dB against 62.29 dB from the deck (tests/test_ringamp_cm.py: test_loop_probe_gain_against_the_hand_product, within 1.2 dB). With R_S as the cmfb deck measures it at each point (1.82 to 2.29 MOhm) the hand product reads within 0.22 dB of the deck at seven points and 0.7 to 1.2 dB below it at the four ff points. The product leaves out the reset switch, which is on at the reset deck's point and off in the loop-gain deck; which part of the product makes the ff difference is not traced. The summing node reads 0.27 to 0.39 dB below the core input, the divider of C_C against the stage 1 gate and its Miller capacitance.

The deck probes only the ports and the core inputs ap and an, which the extracted netlist keeps (`signoff extract signoff/integrator1.toml ringamp` writes build/extracted/ringamp.spice with both nets), so the sign-off bench can take the same deck once the integrator has a netlist. The sizing runs do not run it on the extracted cell: their reset deck, which the loop-gain deck is checked against, reads device parameters, and extraction renames the devices.

## Common-mode correction

![Output common mode against vcm at the end of each phi1, quiet and signal runs, at the eleven points](ringamp_cm.png)

- **Quiet run.** Where one decay fits (six points), the branch corrects 0.17 to 0.44 of the error a cycle, against 0.200 by hand. The steady error is within 6.5 mV at five of them and -10.7 mV at ff, 27 C, which misses the 10 mV bound: there the step a cycle is -2.7 mV, three times the 0.8 mV that the stated 4 fC gives. At tt, -40 C, ss, -40 C, ss, 27 C, ff, -40 C and the crossed ss point the common mode steps irregularly: each correction moves the summing node by a fraction of a millivolt, which the core, resting deep in its dead zone, amplifies in some cycles and not in others, and what it leaves is cleared with the summing node in Φ2. The measured worst over the last four cycles is within 11.7 mV there (crossed ss).
- **Signal run.** With a full-scale step of alternating sign in every Φ1, the output common mode at tt, ss, 27 C, ss, 125 C and ff, 125 C settles within 11.9 mV. At ff, -40 C and ff, 27 C it walks by 3.1 to 4.3 mV a cycle and the branch takes only 0.05 to 0.09 of the error a cycle, so after 16 cycles it lies 29 and 21 mV below vcm and the fits point to -49 and -58 mV. The quiet run at ff, 27 C corrects 0.26 a cycle, so the signal itself moves the common mode and weakens the correction. Where that comes from is not measured yet; a likely source is that the two halves approach the end of a large step unequally at ff (the p half takes the rising and the n half the falling step, then the reverse), and what each leaves unamplified is cleared in Φ2. ss, -40 C, the crossed ss point and the crossed ff point show no single decay here.
- At tt, 27 C the quiet run reads α = 0.171 against 0.200 by hand (tests/test_ringamp_cm.py: test_alpha_of_the_quiet_run_against_the_hand_formula, within 30%). The dead zone keeps the rest.

## Resistive CMFB noise

`make cmfb-noise` (`.venv/bin/python -m dufringsizer.ringamp --cmfb-noise`, run of 2026-12-20, one 0.3 s run at tt, 27 C) reads:

| Figure | .noise | Hand |
|---|---|---|
| R_S, R_F | 2.042 MOhm each | 2.067 MOhm (rppd_ohm, 1.2% high) |
| Differential current into the summing nodes at 1 kHz | 1.624e-26 A²/Hz | 1.623e-26 A²/Hz (8 kT / R_F) |
| In-band line, input-referred, white density over T1 | 0.64 uVrms | 0.64 uVrms (8 α_R kT Ci / (Cs² OSR), α_R = 6.9e-4) |
| In-band line over the Φ1 window, whole sweep | 2.00 uVrms | |

The low-frequency density and the formula agree. Above about 300 kHz the density rises, roughly as the square root of frequency, to 16 times its low-frequency value at 100 MHz. The rppd model gives each segment a capacitance to the substrate, so at high frequency the summing node sees only the nearer part of the 80-segment R_F. Over the 9.7 ns window of Φ1 that raises the line to 2.0 uVrms, 3.1 times the formula. It is still small against the 50 uVrms target (0.04 uVrms in quadrature), but the formula of the architecture leaves it out. The capacitors are the design file's Cs and Ci at cap_typ and OSR 16 from [loop].

## Misses

- The clocked error 9 ns after the edge of a step that follows the opposite full-scale step is above 1 mV at ten points and +0.03 mV at ff, 27 C. The worst are +23.14 mV at ff, res wcs, 125 C and +15.49 mV at ff, 125 C, a lag behind the falling step, and -15.35 mV at ss, -40 C, an overshoot. From a DC reset the rising step lagged by 19.38, 12.78 and 2.69 mV there. This is the settling problem of the Risks on top of the reset's memory.
- The reset misses at every point: its residue is 7.1 to 29.6 mV at the input against 0.2 mV, and it limit-cycles after a full-scale Φ1 at the eight points other than tt, 125 C, ff, 125 C and the crossed ff point (Clocked operation, above). The reset structure is the next issue.
- The loop-probe gain misses 55 dB at the four ff points: 43.8, 52.9, 54.5 and 49.3 dB at ff -40 C, 27 C, 125 C and ff, res wcs, 125 C. A shorter R_OS lifts it, at a cost in static noise that the budget cannot carry with the present capacitors (next section).
- The quiet common mode follows no single decay at five points, so α and the steady error are not known there, and at ff, 27 C the steady error is -10.7 mV against the 10 mV bound.
- Under full-scale steps of alternating sign the output common mode drifts at ff, -40 C and ff, 27 C (fits -49 and -58 mV) and follows no single decay at ss, -40 C and at both crossed points. The cm_error row allows 20 mV.
- The budget's decks now carry the correction branch. Its 1 pF a half takes the static total at ss, 125 C from 50.1 to 52.2 uVrms (about 54 by hand, scaling the lines that reach the input through g by the square of g), and with the final-approach amplifier line the budget's worst point is ss, -40 C at 115.5 uVrms, 111.8 of it the amplifier (noise budget notes).
- The step, cycle and loop-gain benches still start Φ1 from a DC reset; their figures are kept beside the clocked ones. The common-mode runs start from a DC reset with a stated offset and fit from the fourth cycle on.

## R_OS with the weak CMFB

| R_OS | Lowest loop-probe gain | Points under 55 dB | Points within 1 mV at 9 ns | Error at 9 ns: ss -40 C / ss res bcs -40 C / ff 125 C / ff res wcs 125 C (mV) | Points that meet the quiet bound | Limit cycle | Largest cycle pair (uA) | Static noise lines at ss, 125 C (uVrms) |
|---|---|---|---|---|---|---|---|---|
| 48 um, chosen | 43.8 dB, ff -40 C | 4 | none | -2.69 / +8.92 / -12.78 / -19.38 | 5 | none | 484 | 50.1 |
| 44 um | 50.8 dB, ff -40 C | 2 | 2 | +2.93 / +13.57 / -9.48 / -17.03 | 5 | none | 490 | 61.4 |
| 40 um | 54.6 dB, ff res wcs 125 C | 1 | 2 | +8.62 / +17.75 / -6.04 / -13.59 | 7 | none | 497 | 78.2 |

The 48 um row is the results table. The others were made by `.venv/bin/python -m dufringsizer.ringamp --name ros44 --set r_os.l=44` and the same with `--name ros40 --set r_os.l=40` (runs of 2026-12-20, 412 and 444 s with 3 workers). The noise column is the total of the budget's static lines at its worst point with the design file's capacitors, before the budget's decks carried the correction branch and its amplifier line became the final-approach line: r_os set in a copy of the design file, the schematic regenerated with `make schematic netlist`, then `.venv/bin/python -m dufringsizer.cli budget --no-write --rounds 1` (runs of 2026-12-20, about 22 s each; the design file itself was restored after).

A shorter R_OS makes the dead zone shallower. That lifts the gain at the ff points by 5 to 15 dB from 48 to 40 um and shortens the hot creep, and lets the cold ss points ring harder. It also raises the rest current of stage 3 (0.05 to 0.15 uA at tt, 27 C), which widens the rest-point loop in reset and in Φ1, and the static lines follow: at 40 um the C_C reset sample rises from 2.1 to 7.5 times kT/C_C and the amplifier line from 22.8 to 42.4 uVrms at ss, 125 C. The budget would need a much larger C_C to carry that, so we kept 48 um and list the gain as a miss. The trade between the dead zone's depth, the gain and the sampled noise is one the sizing search must make with the budget in the loop. None of the three limit-cycles in the step bench with the weak CMFB and the branch, where 44 um did with the earlier CMFB (earlier runs below).

## Earlier runs

Before this change the cell had R_S = R_F = 20 segments (517 kOhm), R_OS 48 um and no correction branch. The figures below are from that design, made by the commands named with them at commit 7283bab, and are kept for the trends they show.

### Variants

Each variant ran with `.venv/bin/python -m dufringsizer.ringamp --name NAME --set ENTRY.KEY=VALUE ... --points tt_27 ss_m40 ss_resbcs_m40 ff_27 ff_125 ff_reswcs_125`, with the settings in the first column.

| Settings | tt 27 C (mV) | ss wcs -40 C (mV) | ss res bcs -40 C (mV) | ff 27 C (mV) | ff 125 C (mV) | ff res wcs 125 C (mV) |
|---|---|---|---|---|---|---|
| none (the design file then) | -1.67 | +19.80 | +5.32 | +7.72 | -2.24 | -5.55 |
| r_os.l=36 | +3.25 | -7.54 | limit cycle, 38.7 p-p | -0.46 | -0.10 | -1.43 |
| r_os.l=44 | -1.80 | +13.45 | limit cycle, 11.6 p-p | +5.06 | -1.07 | -4.71 |
| r_os.l=46 | -2.26 | +17.13 | +0.49 | +6.47 | -1.64 | -5.22 |
| mp3.w=2.0, mn3.w=1.0 | +1.24 | -30.23 | limit cycle, 65.4 p-p | +5.86 | +1.81 | +1.92 |
| mp1.l=0.35, mn1.l=0.35, mp1.w=16.5, mn1.w=4.1 | -1.48 | +12.04 | limit cycle, 21.7 p-p | +7.01 | +1.94 | +1.11 |
| r_s.segments=10, r_f.segments=10 | -0.96 | +20.05 | +5.55 | +9.25 | +0.09 | -1.21 |
| r_s.segments=40, r_f.segments=40 | -2.31 | +19.57 | +5.09 | +6.28 | -3.59 | -8.33 |

### Common-mode drift of the resistive CMFB alone

The common-mode feedback must hold the output common mode of the integrator, whose Ci keeps its charge from period to period. benches/sizing/ringamp_cm_drift.sp of that commit (replaced here by ringamp_cm.sp) built that integrator around the ringamp netlist at tt, 27 C (zero input, Ci open at its output side outside Φ1, 1 pF load) and injects a common-mode charge qinj into each summing node every period, just after the summing-node switches open. It runs 40 periods of 20 ns and reads the output common mode at the end of Φ1.

| qinj a period | Drift over periods 1 to 10 (mV) | Drift over periods 1 to 40 (mV) | Error against vcm after 40 periods (mV) | Summing node against vcm at the end of Φ1 (mV) | Core input against its reset level (mV) |
|---|---|---|---|---|---|
| 0 | -0.58 | -0.57 | -16.9 | -0.02 | -0.13 |
| 4 fC | -1.43 | -1.43 | -18.1 | +0.45 | +0.33 |
| 40 fC | -101.7 | -310.5 | -336.5 | +4.09 | +4.68 |

Made by `make cm-drift` at commit 7283bab (`.venv/bin/python -m dufringsizer.ringamp --cm-drift`, run of 2026-12-20, three transients side by side in 51 s, one thread and one folder each). The figures are those of the run before the deck took its capacitors from `STEP_BENCH`, whose values are the same.

- Without injection the output common mode starts 16.9 mV below vcm, because Ci starts with the charge of the reset level, and 40 periods hardly move it. The resistive feedback corrects about 0.2% a period, so start-up takes hundreds of periods.
- 40 fC a period walks the output common mode by about 10 mV a period at first, as 40 fC on 4 pF predicts, and it is still moving after 40 periods.
- 4 fC a period moves it by 1.4 mV and then stops, far less than 1 mV a period. At the end of Φ1 the summing node still sits 0.45 mV above vcm, which is nearly all of the 4 fC, and the core input 0.33 mV off its reset level. The ring amplifier does not act on an input that small within one Φ1, because stage 3 stays inside its dead zone, and the residue is cleared with the summing node in Φ2. The integrator therefore loses small signals as well, and the step and clocked benches of the first integrator must measure that.
- The last two columns are read in period 40. At 40 fC the outputs lie about 0.34 V below vcm by then.

### Output load

The second integrator samples o1 in Φ1, so its sampling capacitor loads each output. It is not sized yet, and every sizing run carries 1 pF a side in its place. The load moves the settling error in both directions, because the error at 9 ns is set by the overshoot and the creep back through the dead zone. An unloaded bench therefore says little about the loaded block.

| Load a side | tt 27 C (mV) | ss wcs -40 C (mV) | ff bcs 125 C (mV) | Settled to 1 mV at tt 27 C (ns) |
|---|---|---|---|---|
| 0 pF | +0.94 | -33.82 | +1.87 | 7.2 |
| 1 pF | -1.67 | +19.80 | -2.24 | 11.0 |
| 2 pF | +2.01 | +5.46 | -6.76 | 14.1 |

Made by `.venv/bin/python -m dufringsizer.ringamp --points tt_27 ss_m40 ff_125 --name noload --load 0` and the same with `--name load2 --load 2`. The 1 pF row is that design's results table.

## Commands

    .venv/bin/python -m dufringsizer.schematic --netlist   # sizes into xschem/ringamp.sch, netlist to build/netlist/ringamp.spice
    .venv/bin/python -m dufringsizer.schematic --check     # compare only
    .venv/bin/python -m dufringsizer.ringamp               # all 11 points, tables above (make sizing)
    .venv/bin/python -m dufringsizer.ringamp --set c_q.w=12.86 --set c_q.l=12.86 --name cq25 --points tt_27   # a variant
    .venv/bin/python -m dufringsizer.ringamp --load 0 --name noload                    # another output load, in pF
    .venv/bin/python -m dufringsizer.ringamp --cmfb-noise                              # resistive CMFB noise (make cmfb-noise)
    .venv/bin/python -m dufringsizer.ringamp_figure                                    # the three plots (make sizing-figure)
    .venv/bin/python -m dufringsizer.clocked --write-steps                             # the clocked step table (make clocked-steps)

On one thread a step run takes 22 to 33 s, a cycle run 10 to 16 s, each common-mode run 24 to 47 s, the clocked run of 16 cycles 28 to 43 s (1.8 to 2.7 s a cycle), its twin 27 to 42 s, each settled-start run 2.7 to 3.6 s, and the reset, loop-gain and cmfb runs under 1 s each (run of 2026-12-20 above).
