# Noise budget of the first integrator

![budget lines at the nine points](lines.png)

`dufringsizer budget` (run of 2026-12-20, `make budget`) keeps the first integrator's capacitors a half at Cs = 3.45 pF, 31 units of Cu = 107.8 fF, Ci = 3.45 pF and C_C = 6.35 pF, 16.6 pF in all, with the common-mode correction branch (two c_q of 0.5 pF on each summing node) now in its decks. Its amplifier line is now the ring amplifier's noise on the final approach of a step (below). With it the worst point is ss, -40 C at 115.5 uVrms, where the amplifier line alone reads 111.8 uVrms, and tt, 27 C reads 47.1 uVrms; three of the nine points (the ss points) miss the 60 uVrms noise row. On the static lines, printed beside, the worst point would be ss, 125 C at 52.2 uVrms (50.1 before the correction branch). No set of capacitors on the search's grid meets 50 uVrms, so the budget measured one round and wrote the same sizes back with the miss in their comment.

The final-approach line comes within 1.5 dB of a one-cycle transient of the core's noise at four of the eleven sizing points and misses at seven, from -3.6 to +9.0 dB, where the static lines read 2.4 to 17.6 dB low (128 seeds a point, `make amplifier-line`). In clocked operation the noise of the later cycles reads 6.2 dB over the budget's total at tt, 27 C and 11.9 dB over it at ss, -40 C (`make clocked-noise`), because the reset of the committed cell limit-cycles and carries each cycle into the next. The noise rows therefore stay open on signoff/pending; the cure lies in the ring amplifier's reset and settling.

The tables of the last run are in [figures.md](figures.md), written by `make budget-report`.

## What the budget computes

Each line is input-referred, differential and in-band. A sampled white noise spreads over 0 to fs/2, so the band holds 1/OSR of it. The lines follow the plan's table. Each F and each transfer comes from ngspice at the nine points of the specification (tt, ss and ff at -40, 27 and 125 C, with the resistor and capacitor corners in step):

| Line | Formula | Measured by |
|---|---|---|
| Cs, sampling and transfer | (F_in + F_vcm) 2kT/Cs / OSR | the switch deck |
| DAC1, both phases | (F_ref + F_vcm) 2kT 31 Cu / Cs^2 / OSR | the switch deck |
| C_C reset sample | g^2 (noise across C_C in reset) / OSR | the reset deck, g from the phi1 deck |
| Summing node released from vcm | F_sum 2kT C_rel (C_rel q_in)^2 / C_rel^2 / OSR | the reset deck (C_rel), the phi1 deck (q_in) |
| Ring amplifier in phi1, final approach | (noise on Ci in phi1 with stage 3 held at its final-approach current, without the CMFB resistors) / h_in,held^2 / OSR | the transient and the held phi1 deck |
| CMFB resistors | (the CMFB resistors' part of the static phi1 noise) / h_in^2 / OSR | the phi1 deck |
| Common-mode charge correction | not counted: each driven plate is shared by both halves, so the noise sampled on it is common mode | |
| Ring amplifier in phi1, static rest point | (noise on Ci in phi1 at the rest point, without the CMFB resistors) / h_in^2 / OSR; printed beside, not in the total | the phi1 deck |

- **Switch deck** (benches/budget/switches.sp). Each switch network is closed at its bias in series with its cap_cmim: the input transmission gate at 0.25, 0.6 and 0.95 V (the worst one is F_in), the vcm transmission gate at 0.6 V, the DAC1 unit switches (pMOS at vrefp, nMOS at vrefn; F_ref is their mean, because over a zero-mean input each reference carries half of the units), the nMOS summing-node switch at 0.6 V and the reset switch at 0.55 V. F is the .noise integral at the capacitor's inner node over kT/C with the capacitance that the same deck measures by .ac. The widths are reference widths (input gate 10/20 um, vcm gate 5/10 um, unit switches 1 um p and 0.5 um n, summing-node switch 10 um, l = 0.13 um); F is a ratio and the integrator's sizing will set the real widths.
- **Phi1 deck** (phi1.sp). The ring-amplifier cell with Cs, 31 Cu, Ci, 0.3 pF of summing-node parasitic (a stand-in for the wiring and switch junctions until extraction), the four c_q of the correction branch with their driven plates on the outputs, and the 1 pF load. DC-only inductors hold the operating point, core output to core input and summing node to vcm (design review R4), and the deck checks it: both inductors within 1 mV, output between 0.3 and 0.9 V, stage 1 between 5 and 2000 uA, summing nodes at vcm within 10 mV. The noise is read on Ci differentially at the capacitors' inner nodes, split by device into the CMFB resistors and the rest, and referred to the input by h_in, the measured transfer from the Cs bottom plates to Ci at 1 MHz. g is the transfer from a source in series with C_C over h_in, and q_in the transfer from charge on the summing nodes over h_in.
- **Reset deck** (reset.sp). The same cell in reset with the summing nodes on vcm gives the noise across C_C. A second copy, with the reset open and the summing node on the off summing-node switch, gives the capacitance C_rel that the phi2e switch samples as it opens; it holds Cp, the two c_q (whose driven plates phi2 still holds at vcm) and the core input behind C_C.
- **Transient and held decks.** A noiseless run of the one-cycle transient deck (transient.sp with every source at 0 V) gives, for each half, the net stage 3 current into the output at the moment the differential output enters for good the 1 mV band about its value at the end of Φ1. The phi1 deck then runs again with that current drawn from each output, so stage 3 carries it at the operating point, and its noise makes the amplifier line. The held deck must show each stage 3 carrying the drawn current within 0.1 uA and 2%, which also fixes the sense of the device currents.
- The cell is a probed copy of build/netlist/ringamp.spice: C_C's core side and the reset switch's core side become ports, so the benches can put a zero-volt or a random source there. The copy refuses a netlist whose lines it does not find once each.
- **Weighting.** The static phi1 and reset spectra carry the flicker noise of the core and a steep low-frequency rise of the floating summing node (in the density plot of the run of 2026-12-20 the phi1 density at tt, 27 C reaches 44 uV/rtHz at 1 kHz, against 11 nV/rtHz at 10 MHz). The reset stores the core's slow noise on C_C and the amplify phase takes it off again half a period later, so below fs/3 each spectrum is weighted by 4 sin^2(pi f / 2 fs); above fs/3 each configuration is counted once, in its own line. The density plot shows the weight. This assumes that the reset tracks the core's noise; the transient below shows that it does not fully.

![phi1 and reset noise densities at the worst point and at tt, 27 C](densities.png)

## Sizing

The search keeps Cu = Cs / 32 (the behavioural model's DAC1 gain of 1) and Ci = Cs (k1 = 1), and looks for the least capacitance a half, Cs + 31 Cu + Ci + C_C, whose worst point meets 50 uVrms. It scales the lines from the last measurement: the kT/C lines by their formulas with the measured F, the C_C line with the measured reset excess and a g recomputed from the inferred summing-node parasitic, and it holds the amplifier and CMFB lines at their measured values. Each pick is measured again at the nine points; the search stops when it picks a set already measured or after four rounds, and keeps the least capacitance that met the target. The first run of 2026-12-20 started from the architecture's first cut (Cs = 31 Cu = Ci = 4 pF, C_C = 5 pF), which read 50.1 uVrms at ss, 125 C, and measured three more sets within 49.8 to 50.6 uVrms; the optimum is flat. Two further runs from the written sizes moved C_C from 6.45 to 6.35 pF, and a search whose pick would save less than 1% of the capacitance now stops, so a run from the committed sizes measures one round and writes them back unchanged. The trade of C_C against the stage 1 current that the plan names is not made: the stage 1 current belongs to the ring-amplifier sizing. Those runs sized on the static amplifier line.

With the final-approach line the run of 2026-12-20 (`make budget`, one round of 34 s with 8 workers) finds no set on its grid (Cs from 1 to 8.4 pF) that meets 50 uVrms: the amplifier line alone reads 111.8 uVrms at ss, -40 C and 76.0 uVrms at ss, 27 C, and the search holds it at its measured value. The budget therefore keeps the measured set and says so in the design file. Holding the line is not conservative in either sense. A trial with Cs and Ci doubled to 6.9 pF and C_C kept (a scratch script calling the budget's measure() on that set, run of 2026-12-20, not committed) read 70.7 uVrms at ss, -40 C, but the final-approach line moved by 0.18 to 2.8 times in power over the nine points, and at ff, 27 C it rose from 13.6 to 31.8 uVrms, because the moment at which the output enters its last millivolt moves with the load. Capacitance alone does not bring the worst point to 60 uVrms within the cap_cmim's largest square; the amplifier must settle and reset better (ring-amplifier sizing notes).

Findings from the runs:

- **The worst point is ss, -40 C** on the final-approach line, where the output enters its last millivolt only 9.5 ns into the 9.7 ns phase with 25 to 30 uA in stage 3. On the static lines it would be ss, 125 C, not ff, 125 C with cap bcs as the plan expected: the capacitor corner moves the kT/C lines by 10%, but the C_C sample and the static amplifier line grow most at ss, 125 C, where the C_C sample reads 2.06 kT/C_C against 0.03 at ff, -40 C.
- **The input transmission gate** reads F = 1.86 to 1.88 at 0.95 V, where its pMOS carries most of the conductance, against 1.40 at mid-rail. The pMOS unit switch to vrefp reads 1.85 to 1.87, the nMOS switches 1.01 to 1.04. These are the PSP models' figures at zero drain-source voltage.
- **The C_C sample** is not F_reset kT/C_C with F_reset of a switch (1.02 to 1.04): the reset loop suppresses the switch's own noise and the sample is the core's noise, 0.03 to 2.06 times kT/C_C after the weighting.
- **g** reads 2.355 to 2.388 with the correction branch and **h_in** 0.95 to 1.00 at the static rest point, except 0.692 at ff, -40 C, where the rest-point loop gain at 1 MHz is lowest; with stage 3 held on its approach h_in reads 0.976 to 0.999. By hand, g = (Cs + 31 Cu + Cp + 2 c_q) / Cs = (3.451 + 3.342 + 0.3 + 1.000) / 3.451 = 2.345 against 2.376 measured at tt, 27 C; the rest is the R_F chain's own capacitance at 1 MHz, which tests/test_budget.py counts by hand. g is a ratio of capacitors whatever the loop gain, so it must lie within 3% of that figure at the point's capacitor corner, and each h_in must lie at or under 1.03 times Ci / Cs. A floor on h_in (0.75 times Ci / Cs) guarded against a halved probe until the correction branch put the static h_in at ff, -40 C under it; the decks now print the differential amplitude of each AC probe, which must be 1 V within 0.1%, so a halved probe fails its point instead of shrinking the capacitors.
- **The release capacitance** (1416 to 1627 fF with the correction branch, 517 to 572 fF before it) is compared at tt, 27 C with two second figures (tests/test_budget_release.py, about 14 s). The reset deck reads 1546.7 fF at 50 MHz. A charge of 20 aC injected into the released summing node reads 1574.8 fF after 1/(2 pi 50 MHz), +1.8%, where a leak through R_F and the larger capacitance below 50 MHz both push the step high (the test allows 10%). A hand figure from the .op device capacitances reads 1544.1 fF, -0.2% (the test allows 5%): Cp 300 fF, the two c_q 1000 fF, the off summing-node switch 6 fF, and C_C in series with the core input. The figures that follow were read before the branch was added, at 547.7 fF, 573.1 fF (+4.6%) and 544.0 fF (-0.7%), where C_C in series with the core input gave 221 fF. The core input is the stage 1 gates (33 fF) and their gate-drain overlap of about 7.7 fF times the stage 1 gain (about 195 fF). The R_F path to cm adds the remaining 19 fF at 50 MHz, but it grows to 710 fF at 5 MHz, so C_rel reads 1255 fF at 5 MHz and 509 fF at 100 MHz. A factor of 2 or 2 pi in the deck's formula misses both figures.
- **The released summing node is not stable on its own.** The real part of its admittance is negative from about 7 to 22 MHz, and a longer transient of the release configuration (a scratch run outside the project) grows an oscillation near 12 MHz to a rail-to-rail output within about 130 ns. Below about 25 MHz the .ac figure is therefore not a physical capacitance. At 50 MHz it is, and the summing node floats for only 0.3 ns before phi1 closes the loop. The 1e9 H inductor that holds the operating point in the .ac decks cannot be used in a transient, because ngspice leaves the operating point at the first step and the output runs to a rail, so the charge-step deck holds it with 1 GOhm instead (11 mV from the core input, -0.04% on the .ac figure).

## Final-approach amplifier line

The static .noise of the amplify phase sees the ring amplifier at its rest point, where stage 3 sits in its dead zone and the loop is slow. A feasibility probe found that the amplifier's noise reaches Ci at the bandwidth that the loop still has on the final approach, while stage 3 conducts, and that a .noise with 1 to 3 uA drawn from each output bracketed a one-cycle transient. The tool's line follows that with a rule fixed before any comparison: stage 3 of each half is held at the net current that it carries when the differential output enters, for good, the band of 1 mV about its value at the end of Φ1 in the noiseless one-cycle transient (the silent run of the budget's transient deck, a 0.15 V step on each Cs bottom plate from a DC reset). The held phi1 deck's noise, split from the CMFB resistors and referred through its own h_in, is the amplifier line; the static line is printed beside it.

- The rule reads 0.0 to 29.9 uA a half over the eleven points. The output enters its last millivolt 5.2 to 9.5 ns after the Φ1 edge, and where it enters late (ss, -40 C and the crossed ss point, 9.3 to 9.5 ns) it is still ringing with 17 to 30 uA in stage 3, so the line is 112 to 142 uVrms there.
- **Hand figure.** At tt, 27 C stage 1 alone carries 98% of the held deck's noise on Ci (83% from the n half, whose stage 3 holds 4.35 uA). By hand, each half's stage 1 gives 4 kT / gm1 at its core input (gamma of 1), which reaches Ci through that half's own transfer from a core-input source, read over 1 MHz to 10 GHz by the held deck and weighted as the budget weights its spectra. The line is 1.41 times that figure at tt, 27 C and ss, 125 C and 1.69 times at ff, -40 C (runs of 2026-12-20). tests/test_budget_clocked.py (test_amplifier_line_against_a_hand_figure) requires 1 to 2 times at tt, 27 C: the kit's channel noise at l = 0.25 um and the other stages add to gamma = 1, and a lost factor of 2 in the line or its referral falls outside.
- **Against the one-cycle transient.** `make amplifier-line` (`python -m dufringsizer.budget.trnoise --line-check`, run of 2026-12-20, 11 points in 51 minutes with 5 workers, 128 seeds from 1 at each point) measures the budget's decks at each of the eleven sizing points with the design file's capacitors, then runs the one-cycle transient with the core source alone and compares its variance at the input with the C_C, amplifier and CMFB lines, which that source stands for.

| Point | Stage 3 held, p / n (uA) | Last mV entered (ns) | Amplifier line, final approach / static (uVrms in band) | Transient, core alone (uVrms a cycle) | C_C, amplifier and CMFB lines (uVrms a cycle) | Difference (dB) | 2 sigma (dB) | Static lines' difference (dB) |
|---|---|---|---|---|---|---|---|---|
| tt_m40 | +5.21 / -4.26 | 9.00 | 45.3 / 4.0 | 222.8 | 183.7 | +1.68 (miss) | 1.01 | +16.15 |
| tt_27 | -0.32 / +4.35 | 7.99 | 31.8 / 8.3 | 205.1 | 140.9 | +3.26 (miss) | 1.00 | +9.40 |
| tt_125 | +0.71 / -13.80 | 5.21 | 34.3 / 13.1 | 165.9 | 164.4 | +0.08 | 0.92 | +3.98 |
| ss_m40 | +29.89 / -25.38 | 9.50 | 111.8 / 7.3 | 440.8 | 450.4 | -0.19 | 1.16 | +17.13 |
| ss_27 | -7.79 / +21.54 | 8.05 | 76.0 / 14.4 | 259.3 | 319.7 | -1.82 (miss) | 1.13 | +7.06 |
| ss_125 | -6.20 / +2.75 | 9.09 | 48.0 / 20.5 | 207.8 | 234.6 | -1.05 | 1.15 | +2.40 |
| ff_m40 | -0.36 / +1.02 | 7.30 | 16.1 / 2.5 | 139.3 | 66.1 | +6.48 (miss) | 1.04 | +17.62 |
| ff_27 | -1.24 / -0.02 | 7.22 | 13.6 / 4.3 | 180.4 | 64.1 | +8.99 (miss) | 0.93 | +13.57 |
| ff_125 | +2.21 / -2.48 | 8.39 | 22.1 / 10.6 | 133.6 | 116.9 | +1.16 | 0.96 | +3.71 |
| ss_resbcs_m40 | +22.12 / -16.98 | 9.31 | 142.3 / 17.8 | 385.2 | 581.9 | -3.58 (miss) | 1.04 | +8.79 |
| ff_reswcs_125 | +2.03 / -2.64 | 8.43 | 21.1 / 5.0 | 136.4 | 93.2 | +3.31 (miss) | 0.99 | +9.85 |

The line comes within 1.5 dB at four points (tt, 125 C, ss, -40 C, ss, 125 C, ff, 125 C) and misses at seven: +1.68 dB at tt, -40 C (222.8 against 183.7 uVrms a cycle), +3.26 dB at tt, 27 C (205.1 against 140.9), -1.82 dB at ss, 27 C (259.3 against 319.7), +6.48 dB at ff, -40 C (139.3 against 66.1), +8.99 dB at ff, 27 C (180.4 against 64.1), -3.58 dB at the crossed ss point (385.2 against 581.9) and +3.31 dB at the crossed ff point (136.4 against 93.2). The static lines read 2.4 to 17.6 dB under the transient at every point. The largest misses are at ff, -40 C and ff, 27 C, where the output creeps into its last millivolt with stage 3 nearly off (at most 1.24 uA a half), so the rule reads a slow loop, while the transient carries the noise of the faster approach before it. At the crossed ss point the rule reads the ring's peak current and overshoots. A rule that weights the whole approach, rather than one instant, is the next candidate; it was not tried, because the rule must be fixed before a comparison.

## Clocked runs

`make clocked-noise` (`python -m dufringsizer.budget.trnoise --clocked`, run of 2026-12-20 with 8 workers, which repeated an earlier run with 3 workers to the last digit) runs the first ten cycles of the clocked sizing bench's step table (a full-scale step, the opposite one, and eight steps of the behavioural model) through benches/budget/clocked.sp: the budget's capacitors and correction branch, Ci kept from cycle to cycle, and all the budget's trrandom sources, with the switch sources stepping 1.35 ns after each 10 ns mark, after the summing nodes are released and before Φ1, and after Ci opens and before the summing nodes are held again. Each cycle's error is the change of Ci over its Φ1 against the silent run, referred to the input by Ci / Cs. The later cycles (3 to 10) make the clocked figure, and its 2 sigma counts each seed's mean square as one sample, because the cycles of one seed need not be independent. The in-band figure takes the cycles as white (variance over OSR); the lag-1 correlation of the errors is printed to show how far that holds.

| Point | Seeds | Later-cycle samples | First cycle, uVrms a cycle (against the budget) | Cycles 3 to 10, uVrms a cycle (against the budget) | Cycles 3 to 10, uVrms in band | Budget total, uVrms a cycle | 2 sigma (dB) | Lag-1 correlation | Seconds a cycle |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 1 to 16 | 128 | 226.0 (+1.59 dB) | 382.4 (+6.16 dB) | 95.6 | 188.2 | 1.31 | -0.19 | 14.0 |
| ss_m40 | 1 to 16 | 128 | 500.1 (+0.69 dB) | 1813.1 (+11.88 dB) | 453.3 | 461.9 | 1.72 | +0.14 | 11.5 |

The first cycle starts from a DC reset, as the budget's one-cycle check does, and reads 1.6 dB (tt, 27 C) and 0.7 dB (ss, -40 C) over the budget's total with the final-approach line. The later cycles read 6.2 and 11.9 dB over it: 95.6 uVrms in band at tt, 27 C and 453 uVrms at ss, -40 C, against the 60 uVrms row. Per cycle the rms is 226, 660, 254, 428, 227, 524, 428, 516, 267, 274 uVrms at tt, 27 C and 500, 480, 1076, 1299, 1196, 2163, 815, 3435, 1726, 1378 uVrms at ss, -40 C. The second cycle, the opposite full-scale step after the first, reads 660 uVrms at tt, 27 C. The reset of the committed cell limit-cycles after a full-scale Φ1 at both points (ring-amplifier sizing notes), so each cycle's noise and the ring it starts from carry into the next. A clocked run took 10.8 to 10.9 s a cycle on one thread with the 25 ps core source and 3 runs side by side, and 11.5 to 14.0 s with 8 side by side on a busier machine, against 1.8 to 2.7 s a cycle for the noiseless sizing bench.

## Prediction check, kT/C line

`make ktc-check` builds the differential phi2 sampling network (nMOS input switch, Cs, nMOS summing-node switch, both halves) and the phi1 transfer network (nMOS vcm switch, Cs onto an ideal virtual ground) at tt, 27 C with the design's Cs, and compares (design review R3):

- the kT/C line: the tool's per-phase differential 2 kT/Cs against .noise of the phi2 network, within 0.5 dB;
- the phase count: the tool's Cs line with every F at 1 and no OSR, which counts two phases, against the two networks together, within 0.5 dB.

Both read +0.13 dB with the committed Cs (run of 2026-12-20, 0.35 s). The ktc_factor fault (tests/faults/ktc_factor.patch) drops the factor of 2 and moves both lines to +3.1 dB, and `signoff run` plants it and expects `make ktc-check` to fail with "kT/C line fails". The unit tests run the same check on a patched copy.

## Transient with the trrandom sources

The budget writes two include files for each point: build/budget/trnoise/POINT.inc with trnoise sources, and build/budget/trrandom/POINT.inc with a trrandom twin of each. trnoise does not repeat from `.options seed` or `setseed` in this ngspice (a probe ran the deck twice with seed 1 and got two Ci values), so no trnoise figure can be replayed. A trrandom source holds a Gaussian value for each step and repeats from `setseed`. Each twin has the step and the rms of its trnoise source, so both have the white density 2 rms^2 step, which a test checks for every pair. The transient check runs the twins. ngspice makes no device noise in .tran, so these sources stand for the lines:

| Source | In series with | Sample | Stands for |
|---|---|---|---|
| vncsp, vncsn | each Cs bottom plate | every 10 ns, (F_in + F_vcm) kT / (2 Cs) | the Cs line |
| vncup, vncun | each DAC1 bottom plate | every 10 ns, (F_ref + F_vcm) kT / (2 31 Cu) | the DAC1 line |
| vncpp, vncpn | each summing-node parasitic | every 10 ns | the release line |
| vncorep, vncoren | C_C at the core input | every 25 ps, white at the core's input-referred density of 25 to 400 MHz from the phi1 deck | the C_C, amplifier and CMFB lines together |

The switch sources take a new value each half period, so one value is held through each switch opening. In benches/budget/transient.sp the reset and phi2e switches open at 10 ns and Ci's output side at 20 ns. The core source acts in both phases, as the core's noise does, with the real reset and amplify times. A trrandom source steps at once, and a step that lands a few picoseconds before a clock edge stops ngspice with "timestep too small". Every clock edge of the deck lies on a 50 ps grid, so the core source steps half a step (12.5 ps) off it and the switch sources step 0.2 ns after each 10 ns mark, after phi2e has opened and before phi1 rises. The check refuses an include with a step within 5 ps of an edge. A source that stays silent (in the reference run, or beside the one source of a one-source run) is written as a plain 0 V source. A zero-rms trrandom still steps every 25 ps, and two one-source runs of 129 stopped with "timestep too small" where it stepped just after the first step of the active switch source. A run that stops fails the whole check.

Each run takes one reset and one amplify phase with a 0.15 V step on each Cs bottom plate, as the step bench does, one seed a run and a silent run for reference. Like the step bench, it starts from a DC reset and not after a full cycle with the opposite step. The figure is the change of Ci's differential voltage at the end of phi1, referred to the input by Ci/Cs. What the amplifier leaves on the summing node is not counted, because phi2 clears it for noise as for signal; it is reported as the residue. The scatter of each figure is stated as 2 sigma of the mean square over the seeds, from the seeds' own spread.

| Point, sources | Seeds | Transient (uVrms a cycle) | Budget (uVrms a cycle) | Difference | 2 sigma |
|---|---|---|---|---|---|
| tt, 27 C, all | 1 to 256 | 252.3 | 188.2 | +2.55 dB | 0.68 dB |
| tt, 27 C, all | 257 to 512 | 231.7 | 188.2 | +1.80 dB | 0.65 dB |
| ss, -40 C, all | 1 to 256 | 419.3 | 461.9 | -0.84 dB | 0.79 dB |
| tt, 27 C, Cs source alone | 1 to 128 | 96.0 | 88.6 | +0.69 dB | 1.03 dB |
| tt, 27 C, DAC1 source alone | 1 to 128 | 88.0 | 81.3 | +0.69 dB | 1.03 dB |
| tt, 27 C, parasitic source alone | 1 to 128 | 36.0 | 33.3 | +0.69 dB | 1.03 dB |
| tt, 27 C, core source alone | 1 to 128 | 205.1 | 140.9 (C_C, amplifier and CMFB lines) | +3.26 dB | 1.00 dB |

The runs of 2026-12-20 (`make budget-trnoise`, 8 workers, about 23 minutes) are in [figures.md](figures.md); the budget column carries the final-approach amplifier line and the correction branch. A cycle's variance over OSR is the in-band figure: 419.3 uVrms a cycle at ss, -40 C is 104.8 uVrms in band, and 252.3 uVrms at tt, 27 C is 63.1 uVrms. The core source alone at tt, 27 C repeats the amplifier-line check at that point exactly (same seeds, same sources). The replay test (tests/test_budget.py) runs the deck at tt, 27 C twice with seed 5 and once with seed 6, and requires the same Ci from both runs of seed 5 and a different one from seed 6. The three one-source switch runs draw the same Gaussian values from the same seeds, so they read the same difference and are one estimate, not three. They sit 0.7 dB above their lines, within their scatter. The two all-source blocks at tt, 27 C differ by 0.75 dB, about 1.6 standard deviations of their difference by their own scatter, and read +2.2 dB together.

The same comparisons before the correction branch and with the static amplifier line (earlier runs of 2026-12-20, before this change) read +4.32 and +3.27 dB for the two blocks at tt, 27 C, +3.51 dB at ss, 125 C, +0.61 dB for each switch source and +8.93 dB for the core source alone (184.0 against 65.8 uVrms a cycle). A first run of those, while the silent sources were still written as zero-rms trrandom, read +4.33, +3.28 and +3.51 dB for the three all-source rows and +9.05 dB for the core source, and +0.12 dB for the Cs source, whose values were then a different draw. The trnoise runs before it (not repeatable) read +4.32, +3.01 and +2.61 dB, the core source +8.52 dB and the switch sources 0.9 to 1.6 dB under their lines.

Scratch runs (not in the project, with the same bench and its trnoise sources at tt, 27 C, 17 ps core steps and the earlier C_C of 6.45 pF) looked at the core source:

- Gated to one phase (48 seeds), it put 34 uVrms a cycle on the input from the reset alone and 161 uVrms from phi1 alone, against 52 and 39 uVrms from the static C_C and amplifier lines. So the reset stores less of the core's noise than the stationary .noise of the reset configuration says, and the phi1 part is four times the static line. The reset switch (1 um, 9.0 kOhm at tt, 27 C by a scratch .op) and 6.45 pF of C_C make 58 ns without the loop's help, against a 10 ns reset; whether the loop gain speeds the reset enough was not looked into here.
- The phi1 excess grows with the source: scaled by 0.3, 1 and 3 in amplitude it read +7.3, +8.4 and +10.4 dB over the lines (48 and 64 seeds). With the source's steps at 0.47 ns instead of 17 ps it read +9.2 dB, so the excess is not the source's bandwidth.
- Without the 0.15 V step it read +6.6 dB, and the Cs source alone read -5.7 dB: with no slewing, the dead zone leaves most of a small charge on the summing node.

So the ring amplifier turns its input noise into more charge on Ci than its rest-point small-signal model does, and the effect is strongest when it slews and stops. That is why the budget's amplifier line is now read on the final approach; the static line stays beside it.

## Not done, and where it stands

- Extraction parasitics: the 0.3 pF summing-node parasitic is a stand-in. The noise row on the extracted integrator comes with the sign-off benches.
- The common-mode charge correction has no line: its driven plates are shared by both halves. Its switches are ideal bench elements, so its own switch noise and injection are not in any deck yet.
- The transient models the core's noise as white; its flicker noise is left out there, and the static lines weight it as described.
- The one-cycle transient starts from a DC reset. The clocked runs cover the later cycles at tt, 27 C and ss, -40 C only, with 16 seeds each; the other points were not run clocked.
- The final-approach rule misses the one-cycle transient by more than 1.5 dB at seven of the eleven sizing points (above); the budget uses it nonetheless, as the best line the tool has.
- The switch widths are reference widths, and the integrator's sizing sets the real ones; F does not depend on the width, but the widths were not varied in a run.

## Seconds per run

On one thread each the five decks of a point took 0.23 to 0.28 s (switches), 0.98 to 1.22 s (phi1), 1.02 to 1.59 s (reset), 2.97 to 4.38 s (the silent transient) and 1.41 to 2.68 s (the held phi1 deck), and a round of nine points 34 s with 8 workers (run of 2026-12-20 in figures.md). The kT/C check is one run of 0.35 s. The one-cycle transient takes 4 to 16 s a seed on one thread, and `make budget-trnoise` (three blocks of 256 seeds and four of 128, each with its silent run) ran in about 23 minutes with 8 workers, `make amplifier-line` (eleven points of 128 seeds) in about 51 minutes with 5 workers, and `make clocked-noise` (two points of 16 seeds, ten cycles each) in about 21 minutes with 3 workers (10.8 to 10.9 s a cycle) and about 9 minutes with 8. None of them runs in CI. The unit tests of the budget run one budget round, two kT/C runs, three one-cycle seeds, three four-cycle clocked seeds and the budget's decks at tt, 27 C for the amplifier line's hand figure.

## Commands

| Command | What it does |
|---|---|
| `make budget` | `dufringsizer budget`: measures, sizes, prints the tables and writes [capacitors] and c_c into design/integrator1.toml |
| `make ktc-check` | the prediction check's kT/C line and phase count |
| `make budget-trnoise` | the transient comparisons of the table above: tt, 27 C and ss, -40 C, a second block at tt, 27 C and each source alone (`python -m dufringsizer.budget.trnoise --only SOURCE` for one) |
| `make amplifier-line` | the amplifier line against the one-cycle transient of the core source at the eleven sizing points, 128 seeds each |
| `make clocked-noise` | the clocked runs at tt, 27 C and ss, -40 C, 16 seeds each |
| `make budget-report` | figures.md, lines.png and densities.png from the last runs |
