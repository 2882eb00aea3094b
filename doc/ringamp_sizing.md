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
| C_C | cap_cmim | w 58, l 58 | | 5.05 pF typ |

Resistor and capacitor values follow the kit's model equations at the typical corner (260 Ohm per square plus 70 Ohm·um for the two heads of an rppd segment, 1.5 fF/um² for cap_cmim).

We chose the sizes as follows:

- Stage 1 carries most of the current (119 uA a half at tt, 27 C). The pMOS is four times the nMOS, which puts the trip point at 0.58 to 0.60 V over the points. We kept l at 0.25 um. A 0.35 um stage 1 at the same current at ff, 125 C limit-cycles at the crossed point ss, res bcs, -40 C (table below).
- Stage 2 is longer than stage 3. The 0.13 um stage 3 devices have the higher threshold, so the dead zone holds from ss, -40 C to ff, 125 C with one R_OS. The R_OS drop is 0.62 V at tt, 27 C (25 uA), 0.33 V at the crossed ss point and 0.83 V at the crossed ff point.
- Stage 3 is small on purpose. A 2.0 / 1.0 um stage 3 limit-cycles at the crossed ss point.
- R_OS is 48 um long. At 44 um the crossed ss point limit-cycles, at 46 um it settles, so about 9% of margin remains.
- C_C is 5 pF, as set by the reset-noise line of the budget. The plate is well under the 5625 um² limit of one MIM device.

## Common-mode feedback

R_S ties each output to the node cm, and R_F ties cm to each summing node. In Φ1 an output common-mode error δ drives δ / (R_S + R_F) into each summing node, and that current is integrated on Ci, so the output common mode is pulled to vcm and not to the core trip point. With R_S = R_F = 517 kOhm and Ci = 4 pF, one 9 ns Φ1 corrects 0.22% of the common-mode error, a time constant of about 460 cycles.

R_S loads each output differentially, and stage 3 rests far inside its dead zone with rest resistances of 1.1 to 32 MOhm, so R_S sets the output resistance in Φ1 and with it the DC gain. Halving R_S + R_F doubles the common-mode correction per cycle and costs 3 to 4.5 dB of gain at the six points below. Doubling it gains 2.5 to 4 dB but slows the last millivolts at the hot ff points. We kept 20 segments a resistor as the middle of that range.

| R_S = R_F | Correction per Φ1 | Gain estimate, tt 27 C (dB) | Gain estimate, ff res wcs 125 C (dB) | Error at 9 ns, ff res wcs 125 C (mV) |
|---|---|---|---|---|
| 10 segments, 258 kOhm | 0.44% | 50.5 | 37.1 | -1.50 |
| 20 segments, 517 kOhm | 0.22% | 53.9 | 41.2 | -5.87 |
| 40 segments, 1033 kOhm | 0.11% | 57.6 | 45.1 | -8.66 |

## Testbenches

The decks are in benches/sizing/ and run with the kit's corner libraries (cornerMOSlv, cornerRES, cornerCAP) on the netlist that xschem writes from xschem/ringamp.sch. Each run has its own folder under build/sizing/, one thread and the kit's .spiceinit.

- ringamp_reset.sp holds both summing nodes at 0.6 V with phir high, so each core sits in unity feedback through its reset switch. It reports the stage currents, the stage 3 gate voltages against the model thresholds, the stage 3 rest output resistance and the supply current.
- ringamp_step.sp starts from that reset state. The reset switch opens at 1.0 ns, the summing nodes are released at 1.2 ns and Φ1 starts at 1.5 ns. Each half has ideal capacitors: Cs = 4 pF from a source that steps by 0.15 V, Ci = 4 pF, 31 Cu = 4 pF to vcm, 0.3 pF of parasitic at the summing node and 1 pF of load at the output. The differential output steps by 0.3 V. The error is taken 9 ns after the Φ1 edge against the value 200 ns after it, and the peak-to-peak of the last 100 ns shows a limit cycle.
- ringamp_cycle.sp runs three reset and amplify cycles at 50 MS/s with the same step in every Φ1, and averages the supply current over the third cycle.

The gain estimate is the open-loop gain that the long-phase output implies at a feedback factor of 4 / 12.3. It is not the loop-probe figure of the specification, which needs its own bench.

## Results

Made by `.venv/bin/python -m dufringsizer.ringamp` (11 points in 59 s with 3 workers). Currents and voltages are those of the p half, and the n half reads the same in the reset state.

| Point | MOS, res, cap, temp | I1 (uA) | I2 (uA) | I3 (uA) | MN3 Vgs / Vth (V) | MP3 Vsg / Vth (V) | ro3 (kOhm) | Error at 9 ns (mV) | Settled to 1 mV (ns) | Tail p-p (mV) | Static pair (uA) | Cycle pair (uA) | Long-phase output (V) | Gain estimate (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_m40 | tt, typ, typ, -40 C | 105.0 | 23.6 | 0.02 | 0.347 / 0.481 | 0.280 / 0.454 | 30641 | +2.13 | 14.7 | 0.02 | 257 | 330 | 0.2983 | 54.6 |
| tt_27 | tt, typ, typ, 27 C | 118.6 | 25.2 | 0.06 | 0.314 / 0.458 | 0.269 / 0.414 | 9111 | -1.47 | 10.9 | 0.03 | 288 | 364 | 0.2981 | 53.9 |
| tt_125 | tt, typ, typ, 125 C | 140.3 | 27.3 | 0.27 | 0.282 / 0.413 | 0.236 / 0.345 | 1952 | +2.67 | 15.4 | 0.03 | 336 | 374 | 0.2978 | 52.3 |
| ss_m40 | ss, wcs, wcs, -40 C | 63.5 | 15.0 | 0.02 | 0.420 / 0.531 | 0.378 / 0.519 | 26744 | +19.89 | 25.5 | 0.01 | 157 | 247 | 0.2991 | 60.2 |
| ss_27 | ss, wcs, wcs, 27 C | 76.6 | 17.1 | 0.05 | 0.386 / 0.511 | 0.352 / 0.482 | 9222 | +5.30 | 16.5 | 0.01 | 188 | 251 | 0.2991 | 60.1 |
| ss_125 | ss, wcs, wcs, 125 C | 98.6 | 20.6 | 0.17 | 0.336 / 0.468 | 0.298 / 0.415 | 2906 | -0.18 | 13.0 | 0.01 | 239 | 282 | 0.2989 | 58.5 |
| ff_m40 | ff, bcs, bcs, -40 C | 162.3 | 33.2 | 0.02 | 0.284 / 0.424 | 0.190 / 0.392 | 31568 | +6.96 | 44.4 | 0.08 | 391 | 443 | 0.2952 | 45.5 |
| ff_27 | ff, bcs, bcs, 27 C | 173.8 | 33.6 | 0.07 | 0.256 / 0.400 | 0.201 / 0.351 | 7776 | +7.68 | 49.4 | 0.09 | 415 | 458 | 0.2953 | 45.7 |
| ff_125 | ff, bcs, bcs, 125 C | 191.7 | 33.7 | 0.49 | 0.248 / 0.354 | 0.192 / 0.281 | 1114 | -2.48 | 16.5 | 0.06 | 452 | 487 | 0.2961 | 47.4 |
| ss_resbcs_m40 | ss, bcs, wcs, -40 C | 63.5 | 15.2 | 0.05 | 0.445 / 0.531 | 0.422 / 0.520 | 8518 | +5.90 | 43.3 | 0.01 | 158 | 252 | 0.2993 | 62.9 |
| ff_reswcs_125 | ff, wcs, bcs, 125 C | 191.4 | 30.4 | 0.24 | 0.211 / 0.354 | 0.154 / 0.281 | 2289 | -5.87 | 46.5 | 0.13 | 444 | 473 | 0.2922 | 41.2 |

Both stage 3 gates sit below threshold at every point, by 0.09 to 0.20 V, and no point shows a limit cycle (tail at most 0.13 mV). The pair draws at most 452 uA static and 487 uA averaged over a cycle, both at ff, 125 C.

## Misses

- The settling error at 9 ns is above 1 mV at 10 of the 11 points. Only ss, 125 C meets it (-0.18 mV), and tt, 27 C reads -1.47 mV. The worst is +19.9 mV at ss, wcs, -40 C. There each output slews at about 58 mV/ns, the differential output overshoots by 52 mV while stage 1 recovers from saturation, and then it rests inside the dead zone and creeps back within 25 ns. At the ff points the overshoot is smaller, but the deeper dead zone makes the creep slower (up to 49 ns).
- The gain estimate is below the 55 dB row at all three tt points and at every ff point, down to 41.2 dB at ff, res wcs, 125 C. The deep dead zone at ff leaves stage 3 with little transconductance against R_S.
- Both misses trade against the crossed point ss, res bcs, -40 C. A shorter R_OS (36 um) brings the three ff points within 1.7 mV and the gain estimate of the five points that settle above 51 dB, but it limit-cycles at the crossed ss point with 38.5 mV peak to peak.

## Variants

Each variant ran with `.venv/bin/python -m dufringsizer.ringamp --name NAME --set ENTRY.KEY=VALUE ... --points tt_27 ss_m40 ss_resbcs_m40 ff_27 ff_125 ff_reswcs_125`, with the settings in the first column.

| Settings | tt 27 C (mV) | ss wcs -40 C (mV) | ss res bcs -40 C (mV) | ff 27 C (mV) | ff 125 C (mV) | ff res wcs 125 C (mV) |
|---|---|---|---|---|---|---|
| none (design file) | -1.47 | +19.89 | +5.90 | +7.68 | -2.48 | -5.87 |
| r_os.l=36 | +3.13 | -6.92 | limit cycle, 38.5 p-p | -0.40 | -0.12 | -1.61 |
| r_os.l=44 | -1.91 | +13.89 | limit cycle, 7.9 p-p | +5.11 | -1.24 | -5.01 |
| r_os.l=46 | -2.22 | +17.42 | +1.09 | +6.46 | -1.85 | -5.53 |
| mp3.w=2.0, mn3.w=1.0 | +1.04 | -30.11 | limit cycle, 63.3 p-p | +6.12 | +1.75 | +1.64 |
| mp1.l=0.35, mn1.l=0.35, mp1.w=16.5, mn1.w=4.1 | -1.79 | +12.71 | limit cycle, 12.8 p-p | +7.28 | +1.80 | +0.70 |
| r_s.segments=10, r_f.segments=10 | -0.75 | +20.13 | +6.12 | +9.23 | -0.13 | -1.50 |
| r_s.segments=40, r_f.segments=40 | -2.12 | +19.65 | +5.67 | +6.22 | -3.84 | -8.66 |

## Common-mode drift

The common-mode feedback must hold the output common mode of the integrator, whose Ci keeps its charge from period to period. benches/sizing/ringamp_cm_drift.sp builds that integrator around the ringamp netlist at tt, 27 C (zero input, Ci open at its output side outside Φ1, 1 pF load) and injects a common-mode charge qinj into each summing node every period, just after the summing-node switches open. It runs 40 periods of 20 ns and reads the output common mode at the end of Φ1.

| qinj a period | Drift over periods 1 to 10 (mV) | Drift over periods 1 to 40 (mV) | Error against vcm after 40 periods (mV) | Summing node against vcm at the end of Φ1 (mV) | Core input against its reset level (mV) |
|---|---|---|---|---|---|
| 0 | -0.56 | -0.56 | -16.8 | -0.02 | -0.16 |
| 4 fC | -1.34 | -1.35 | -17.9 | +0.45 | +0.30 |
| 40 fC | -119.4 | -327.7 | -353.6 | +4.29 | +5.03 |

Made by `make cm-drift` (three transients in 64 s on one thread).

- Without injection the output common mode starts 16.8 mV below vcm, because Ci starts with the charge of the reset level, and 40 periods hardly move it. The resistive feedback corrects about 0.2% a period, so start-up takes hundreds of periods.
- 40 fC a period walks the output common mode by about 10 mV a period at first, as 40 fC on 4 pF predicts, and it is still moving after 40 periods.
- 4 fC a period moves it by 1.3 mV and then stops, far less than 1 mV a period. At the end of Φ1 the summing node still sits 0.45 mV above vcm, which is nearly all of the 4 fC, and the core input 0.30 mV off its reset level. The ring amplifier does not act on an input that small within one Φ1, because stage 3 stays inside its dead zone, and the residue is cleared with the summing node in Φ2. The integrator therefore loses small signals as well, and the step and clocked benches of the first integrator must measure that.
- The last two columns are read in period 40. At 40 fC the outputs lie about 0.35 V below vcm by then.

## Output load

The second integrator samples o1 in Φ1, so its sampling capacitor loads each output. It is not sized yet, and every sizing run carries 1 pF a side in its place. The load moves the settling error in both directions, because the error at 9 ns is set by the overshoot and the creep back through the dead zone. An unloaded bench therefore says little about the loaded block.

| Load a side | tt 27 C (mV) | ss wcs -40 C (mV) | ff bcs 125 C (mV) | Settled to 1 mV at tt 27 C (ns) |
|---|---|---|---|---|
| 0 pF | +0.76 | -33.53 | +1.81 | 7.3 |
| 1 pF | -1.47 | +19.89 | -2.48 | 10.9 |
| 2 pF | +2.18 | +4.91 | -7.01 | 15.0 |

Made by `.venv/bin/python -m dufringsizer.ringamp --points tt_27 ss_m40 ff_125 --name noload --load 0` and the same with `--name load2 --load 2`. The 1 pF row is the results table above.

## Commands

    .venv/bin/python -m dufringsizer.schematic --netlist   # sizes into xschem/ringamp.sch, netlist to build/netlist/ringamp.spice
    .venv/bin/python -m dufringsizer.schematic --check     # compare only
    .venv/bin/python -m dufringsizer.ringamp               # all 11 points, table above
    .venv/bin/python -m dufringsizer.ringamp --load 0 --name noload   # another output load, in pF

A step run takes 9 to 12 s on one thread, a cycle run 4 to 6 s and a reset run under 0.5 s.
