# Ring amplifier hand sizing

The ring amplifier `ringamp` of the first integrator is a pair of three-inverter cores, one a half, each behind its offset capacitor C_C. The two outputs share a resistive common-mode feedback that is referred to vcm through the summing nodes. The sizes below are hand sizes. They live in design/integrator1.toml, section `[ringamp]`, from which the schematic and the layout are drawn, and the sizing tool will replace them.

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | summing nodes of the integrator, bottom plates of C_C |
| outp, outn | out | integrator outputs |
| phir | in | reset, high in Φ2 |
| vdd, vss | supply | 1.2 V and ground |

## Sizes

One half is listed. The other half is identical.

| Device | Kind | Size (um) | Fingers | Value |
|---|---|---|---|---|
| MR (reset switch) | sg13_lv_nmos | w 1.0, l 0.13 | 1 | |
| MP1 / MN1 | sg13_lv_pmos / sg13_lv_nmos | w 13.5 / 3.4, l 0.25 | 3 / 1 | |
| MP2 / MN2 | sg13_lv_pmos / sg13_lv_nmos | w 3.0 / 1.2, l 0.35 | 1 / 1 | |
| R_OS | rppd | 1 segment, w 0.5, l 48 | | 24.8 kOhm typ |
| MP3 / MN3 | sg13_lv_pmos / sg13_lv_nmos | w 1.5 / 0.75, l 0.13 | 1 / 1 | |
| R_S | rppd | 20 segments, each w 0.5, l 50 | | 517 kOhm typ |
| R_F | rppd | 20 segments, each w 0.5, l 50 | | 517 kOhm typ |
| C_C | cap_cmim | w 65.015, l 65.015 | | 6.35 pF typ |

Resistor and capacitor values follow the kit's model equations at the typical corner (260 Ohm per square plus 70 Ohm·um for the two heads of an rppd segment, 1.5 fF/um² for cap_cmim).

We chose the sizes as follows:

- Stage 1 carries most of the current (119 uA a half at tt, 27 C). The pMOS is four times the nMOS, which puts the trip point at 0.58 to 0.60 V over the points. We kept l at 0.25 um. A 0.35 um stage 1 at the same current at ff, 125 C limit-cycles at the crossed point ss, res bcs, -40 C (table below).
- Stage 2 is longer than stage 3. The 0.13 um stage 3 devices have the higher threshold, so the dead zone holds from ss, -40 C to ff, 125 C with one R_OS. The R_OS drop is 0.62 V at tt, 27 C (25 uA), 0.33 V at the crossed ss point and 0.83 V at the crossed ff point.
- Stage 3 is small on purpose. A 2.0 / 1.0 um stage 3 limit-cycles at the crossed ss point.
- R_OS is 48 um long. At 44 um the crossed ss point limit-cycles, at 46 um it settles, so about 9% of margin remains.
- C_C is 6.35 pF, as set by the noise budget (`make budget`, see the noise budget notes). The plate of 4227 um² is under the 5625 um² limit of one MIM device.

## Common-mode feedback

R_S ties each output to the node cm, and R_F ties cm to each summing node. In Φ1 an output common-mode error δ drives δ / (R_S + R_F) into each summing node, and that current is integrated on Ci, so the output common mode is pulled to vcm and not to the core trip point. With R_S = R_F = 517 kOhm and Ci = 4 pF, one 9 ns Φ1 corrects 0.22% of the common-mode error, a time constant of about 460 cycles.

R_S loads each output differentially, and stage 3 rests far inside its dead zone with rest resistances of 1.1 to 32 MOhm, so R_S sets the output resistance in Φ1 and with it the DC gain. Halving R_S + R_F doubles the common-mode correction per cycle and costs 2.7 to 4.5 dB of gain at the six points of the variants below. Doubling it gains 2.7 to 3.9 dB but slows the last millivolts at the hot ff points. We kept 20 segments a resistor as the middle of that range.

| R_S = R_F | Correction per Φ1 | Gain estimate, tt 27 C (dB) | Gain estimate, ff res wcs 125 C (dB) | Error at 9 ns, ff res wcs 125 C (mV) |
|---|---|---|---|---|
| 10 segments, 258 kOhm | 0.44% | 50.5 | 37.2 | -1.21 |
| 20 segments, 517 kOhm | 0.22% | 54.0 | 41.3 | -5.55 |
| 40 segments, 1033 kOhm | 0.11% | 57.7 | 45.2 | -8.33 |

The 10 and 40 segment rows are the r_s.segments variants below, the 20 segment row the results table.

## Testbenches

The decks are in benches/sizing/ and run with the kit's corner libraries (cornerMOSlv, cornerRES, cornerCAP) on the netlist that xschem writes from xschem/ringamp.sch. dufringsizer.runner writes each deck from its template, runs it in its own folder under build/sizing/ with one thread and the kit's .spiceinit, and reads its figures from the log. A figure must be printed exactly once, so a log that holds a stale and a fresh print of the same name is refused.

- ringamp_reset.sp holds both summing nodes at 0.6 V with phir high, so each core sits in unity feedback through its reset switch. It reports the stage currents, the stage 3 gate voltages against the model thresholds, the stage 3 rest output resistance and the supply current.
- ringamp_step.sp starts from that reset state. The reset switch opens at 1.0 ns, the summing nodes are released at 1.2 ns and Φ1 starts at 1.5 ns. Each half has ideal capacitors: Cs = 4 pF from a source that steps by 0.15 V, Ci = 4 pF, 31 Cu = 4 pF to vcm, 0.3 pF of parasitic at the summing node and 1 pF of load at the output. The differential output steps by 0.3 V. The error is taken 9 ns after the Φ1 edge against the value 200 ns after it. The settling time is the time after the Φ1 edge from which the differential output stays within 1 mV of the last sample of the run, 200.5 ns after the edge.
- ringamp_cycle.sp runs three reset and amplify cycles at 50 MS/s with the same step in every Φ1, and averages the supply current over the third cycle, 41 to 61 ns.

The capacitors and the input step of the step, cycle and drift decks are written into them by `dufringsizer.ringamp` from one table (`STEP_BENCH`), which also gives the 0.3 V step and the feedback factor of 4 / 12.3 that the gain estimate uses. The gain estimate is the open-loop gain that the long-phase output implies at that feedback factor (0.2981 V leaves 1.9 mV, so A = 0.2981 / (0.0019 × 0.3252) = 482, or 53.7 dB). It is not the loop-probe figure of the specification, which needs its own bench.

Every figure that the table takes from a deck is read a second time from the waveform that the same deck writes (step.txt and cycle.txt, with v(phi1) in each). The Φ1 edge is found in that waveform, as the start of the linear ramp through its 10% and 90% crossings. The error is recomputed 9 ns after the edge against the output 200 ns after it, the rest current of the amplify phase 200 ns after it, and the tail over 100 to 200 ns after it. The cycle current is averaged again over its window, which must span whole Φ1 periods of the waveform. A deck whose measurement times have moved off the edge therefore fails its point. The error must agree within 0.01 mV and 0.1%, the currents within 0.01 uA and 0.1%, and the tail within 0.01 mV and 1%.

A point is refused, rather than tabulated, in the cases below. The other points still run, and the table and build/sizing/results.json carry the refused point with its reason, but the run exits with an error:

- the differential output over the last third of the run (the middle of its range, about which a limit cycle swings) is not within 10% of the 0.3 V step, so a dead or stuck amplifier cannot read 0 ns and 0 mV;
- ngspice prints a figure that is not a finite number, prints a name twice, reports trouble (a singular matrix, a time step too small, gmin stepping), exits with an error, or leaves a figure out;
- a figure of the deck disagrees with its second reading from the waveform;
- ngspice runs more than 50 times its recorded seconds (at least 120 s), so it is taken as hung and stopped. This guard only catches a hang, because every run is limited by its count of points and cycles.

A limit cycle is read over the last 100 ns on the differential output, the common mode and each output. The waveform is cut into monotonic moves of at least 1 mV, and three or more moves mark a limit cycle. A creep towards the final value makes one move and a single overshoot two, so neither counts. The moves are counted again with the straight-line fit of the tail taken out, so that an oscillation riding on a steady creep is seen, and there five or more mark a limit cycle, because the fit bends a lone overshoot into as many as four. An oscillation slower than the 100 ns window (a period above about 70 ns) is not told from a creep, and a tail that wanders by several millivolts without oscillating is not marked; both show in the settling time instead. The differential peak-to-peak alone cannot see a common-mode oscillation, and it would call the end of a slow creep an oscillation (one probe at ff, res wcs, 125 C read 1.26 mV of creep in the tail).

Before any run the schematic is checked against the design file twice. Every attribute of every device instance must equal the one the design implies (the rppd bend count b among them, which the kit's LVS setup drops), and no instance may be extra or missing. After xschem has written the netlist, every instance line is compared with the netlist that the design implies, nets, model and every parameter. A schematic that disagrees stops the run before any point starts.

## Results

![Differential output against its value at 200 ns after the phi1 edge, at the eleven points](ringamp_step.png)

Made by `make sizing` (`.venv/bin/python -m dufringsizer.ringamp`, run of 2026-12-20 after the deck runner was shared, 11 points in 103 s with 3 workers, every figure read a second time from its waveform), and the plot by `make sizing-figure` from the same run. The table is the same, figure for figure, as the run before that change. The crossed point ss, res bcs, -40 C rings down for about 45 ns, its period growing from 3.9 to 7 ns as the swing shrinks, and its 9 ns error of +5.3 mV is one sample of that ringing. By 100 ns it is quiet (0.01 mV of tail), so it is not a limit cycle. Currents and voltages are those of the p half, and the n half reads the same in the reset state.

| Point | MOS, res, cap, temp | I1 (uA) | I2 (uA) | I3 (uA) | MN3 Vgs / Vth (V) | MP3 Vsg / Vth (V) | ro3 (kOhm) | Error at 9 ns (mV) | Settled to 1 mV (ns) | Tail p-p, diff / cm (mV) | Static pair (uA) | Cycle pair (uA) | Long-phase output (V) | Gain estimate (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_m40 | tt, typ, typ, -40 C | 105.0 | 23.6 | 0.02 | 0.347 / 0.481 | 0.280 / 0.454 | 30641 | +2.35 | 15.3 | 0.02 / 0.01 | 257 | 333 | 0.2983 | 54.7 |
| tt_27 | tt, typ, typ, 27 C | 118.6 | 25.2 | 0.06 | 0.314 / 0.458 | 0.269 / 0.414 | 9111 | -1.67 | 11.0 | 0.03 / 0.01 | 288 | 357 | 0.2982 | 54.0 |
| tt_125 | tt, typ, typ, 125 C | 140.3 | 27.3 | 0.27 | 0.282 / 0.413 | 0.236 / 0.345 | 1952 | +2.71 | 15.5 | 0.03 / 0.01 | 336 | 369 | 0.2978 | 52.4 |
| ss_m40 | ss, wcs, wcs, -40 C | 63.5 | 15.0 | 0.02 | 0.420 / 0.531 | 0.378 / 0.519 | 26744 | +19.80 | 25.0 | 0.01 / 0.01 | 157 | 250 | 0.2991 | 60.2 |
| ss_27 | ss, wcs, wcs, 27 C | 76.6 | 17.1 | 0.05 | 0.386 / 0.511 | 0.352 / 0.482 | 9222 | +5.78 | 16.3 | 0.01 / 0.01 | 188 | 269 | 0.2991 | 60.1 |
| ss_125 | ss, wcs, wcs, 125 C | 98.6 | 20.6 | 0.17 | 0.336 / 0.468 | 0.298 / 0.415 | 2906 | -0.37 | 13.3 | 0.01 / 0.01 | 239 | 286 | 0.2989 | 58.6 |
| ff_m40 | ff, bcs, bcs, -40 C | 162.3 | 33.2 | 0.02 | 0.284 / 0.424 | 0.190 / 0.392 | 31568 | +6.66 | 42.9 | 0.08 / 0.00 | 391 | 439 | 0.2952 | 45.6 |
| ff_27 | ff, bcs, bcs, 27 C | 173.8 | 33.6 | 0.07 | 0.256 / 0.400 | 0.201 / 0.351 | 7776 | +7.72 | 49.2 | 0.09 / 0.01 | 415 | 457 | 0.2953 | 45.8 |
| ff_125 | ff, bcs, bcs, 125 C | 191.7 | 33.7 | 0.49 | 0.248 / 0.354 | 0.192 / 0.281 | 1114 | -2.24 | 15.3 | 0.06 / 0.01 | 452 | 480 | 0.2962 | 47.5 |
| ss_resbcs_m40 | ss, bcs, wcs, -40 C | 63.5 | 15.2 | 0.05 | 0.445 / 0.531 | 0.422 / 0.520 | 8518 | +5.32 | 49.6 | 0.01 / 0.01 | 158 | 249 | 0.2993 | 63.0 |
| ff_reswcs_125 | ff, wcs, bcs, 125 C | 191.4 | 30.4 | 0.24 | 0.211 / 0.354 | 0.154 / 0.281 | 2289 | -5.55 | 43.4 | 0.10 / 0.03 | 444 | 470 | 0.2922 | 41.3 |

Both stage 3 gates sit below threshold at every point, by 0.09 to 0.20 V, and no point shows a limit cycle (tail at most 0.10 mV differential and 0.03 mV common mode, with no 1 mV move on any output). The pair draws at most 452 uA static and 480 uA averaged over a cycle, both at ff, 125 C.

## Misses

- The settling error at 9 ns is above 1 mV at 10 of the 11 points. Only ss, 125 C meets it (-0.37 mV), and tt, 27 C reads -1.67 mV. The worst is +19.8 mV at ss, wcs, -40 C. There each output slews at up to 60 mV/ns, the differential output overshoots by 53 mV while stage 1 recovers from saturation, and then it rests inside the dead zone and creeps back within 25 ns. At the ff points the overshoot is smaller, but the deeper dead zone makes the creep slower (up to 49 ns). The crossed ss point does not creep but rings down, and takes 50 ns.
- The gain estimate is below the 55 dB row at all three tt points and at every ff point, down to 41.3 dB at ff, res wcs, 125 C. The deep dead zone at ff leaves stage 3 with little transconductance against R_S.
- Both misses trade against the crossed point ss, res bcs, -40 C. A shorter R_OS (36 um) brings the three ff points within 1.5 mV and the gain estimate of the five points that settle above 51 dB, but it limit-cycles at the crossed ss point with 38.7 mV peak to peak.
- Every bench here starts Φ1 from a DC reset. The architecture's section on clocked operation records that this cell's reset loop limit-cycles after a full-scale Φ1, so each Φ1 of a clocked run carries memory of the last one. These figures are therefore not those of the integrator in use. The clocked benches, which start after a full cycle with the opposite step, are not built yet.

## Variants

Each variant ran with `.venv/bin/python -m dufringsizer.ringamp --name NAME --set ENTRY.KEY=VALUE ... --points tt_27 ss_m40 ss_resbcs_m40 ff_27 ff_125 ff_reswcs_125`, with the settings in the first column.

| Settings | tt 27 C (mV) | ss wcs -40 C (mV) | ss res bcs -40 C (mV) | ff 27 C (mV) | ff 125 C (mV) | ff res wcs 125 C (mV) |
|---|---|---|---|---|---|---|
| none (design file) | -1.67 | +19.80 | +5.32 | +7.72 | -2.24 | -5.55 |
| r_os.l=36 | +3.25 | -7.54 | limit cycle, 38.7 p-p | -0.46 | -0.10 | -1.43 |
| r_os.l=44 | -1.80 | +13.45 | limit cycle, 11.6 p-p | +5.06 | -1.07 | -4.71 |
| r_os.l=46 | -2.26 | +17.13 | +0.49 | +6.47 | -1.64 | -5.22 |
| mp3.w=2.0, mn3.w=1.0 | +1.24 | -30.23 | limit cycle, 65.4 p-p | +5.86 | +1.81 | +1.92 |
| mp1.l=0.35, mn1.l=0.35, mp1.w=16.5, mn1.w=4.1 | -1.48 | +12.04 | limit cycle, 21.7 p-p | +7.01 | +1.94 | +1.11 |
| r_s.segments=10, r_f.segments=10 | -0.96 | +20.05 | +5.55 | +9.25 | +0.09 | -1.21 |
| r_s.segments=40, r_f.segments=40 | -2.31 | +19.57 | +5.09 | +6.28 | -3.59 | -8.33 |

## Common-mode drift

The common-mode feedback must hold the output common mode of the integrator, whose Ci keeps its charge from period to period. benches/sizing/ringamp_cm_drift.sp builds that integrator around the ringamp netlist at tt, 27 C (zero input, Ci open at its output side outside Φ1, 1 pF load) and injects a common-mode charge qinj into each summing node every period, just after the summing-node switches open. It runs 40 periods of 20 ns and reads the output common mode at the end of Φ1.

| qinj a period | Drift over periods 1 to 10 (mV) | Drift over periods 1 to 40 (mV) | Error against vcm after 40 periods (mV) | Summing node against vcm at the end of Φ1 (mV) | Core input against its reset level (mV) |
|---|---|---|---|---|---|
| 0 | -0.58 | -0.57 | -16.9 | -0.02 | -0.13 |
| 4 fC | -1.43 | -1.43 | -18.1 | +0.45 | +0.33 |
| 40 fC | -101.7 | -310.5 | -336.5 | +4.09 | +4.68 |

Made by `make cm-drift` (`.venv/bin/python -m dufringsizer.ringamp --cm-drift`, run of 2026-12-20, three transients side by side in 51 s, one thread and one folder each). The figures are those of the run before the deck took its capacitors from `STEP_BENCH`, whose values are the same.

- Without injection the output common mode starts 16.9 mV below vcm, because Ci starts with the charge of the reset level, and 40 periods hardly move it. The resistive feedback corrects about 0.2% a period, so start-up takes hundreds of periods.
- 40 fC a period walks the output common mode by about 10 mV a period at first, as 40 fC on 4 pF predicts, and it is still moving after 40 periods.
- 4 fC a period moves it by 1.4 mV and then stops, far less than 1 mV a period. At the end of Φ1 the summing node still sits 0.45 mV above vcm, which is nearly all of the 4 fC, and the core input 0.33 mV off its reset level. The ring amplifier does not act on an input that small within one Φ1, because stage 3 stays inside its dead zone, and the residue is cleared with the summing node in Φ2. The integrator therefore loses small signals as well, and the step and clocked benches of the first integrator must measure that.
- The last two columns are read in period 40. At 40 fC the outputs lie about 0.34 V below vcm by then.

## Output load

The second integrator samples o1 in Φ1, so its sampling capacitor loads each output. It is not sized yet, and every sizing run carries 1 pF a side in its place. The load moves the settling error in both directions, because the error at 9 ns is set by the overshoot and the creep back through the dead zone. An unloaded bench therefore says little about the loaded block.

| Load a side | tt 27 C (mV) | ss wcs -40 C (mV) | ff bcs 125 C (mV) | Settled to 1 mV at tt 27 C (ns) |
|---|---|---|---|---|
| 0 pF | +0.94 | -33.82 | +1.87 | 7.2 |
| 1 pF | -1.67 | +19.80 | -2.24 | 11.0 |
| 2 pF | +2.01 | +5.46 | -6.76 | 14.1 |

Made by `.venv/bin/python -m dufringsizer.ringamp --points tt_27 ss_m40 ff_125 --name noload --load 0` and the same with `--name load2 --load 2`. The 1 pF row is the results table above.

## Commands

    .venv/bin/python -m dufringsizer.schematic --netlist   # sizes into xschem/ringamp.sch, netlist to build/netlist/ringamp.spice
    .venv/bin/python -m dufringsizer.schematic --check     # compare only
    .venv/bin/python -m dufringsizer.ringamp               # all 11 points, table above
    .venv/bin/python -m dufringsizer.ringamp --load 0 --name noload   # another output load, in pF
    .venv/bin/python -m dufringsizer.ringamp --cm-drift              # common-mode drift bench, tt 27 C

A step run takes 9 to 19 s on one thread, a cycle run 4 to 10 s and a reset run under 0.5 s.
