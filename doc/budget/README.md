# Noise budget of the first integrator

![budget lines at the nine points](lines.png)

`dufringsizer budget` (runs of 2026-12-20, `make budget`) sized the first integrator's capacitors a half to Cs = 3.45 pF, 31 units of Cu = 107.8 fF, Ci = 3.45 pF and C_C = 6.35 pF, 16.6 pF in all. On the static lines that the Noise budget section of the architecture asks for, the worst point is ss, 125 C at 49.9 uVrms, under the 50 uVrms sizing target and the 60 uVrms noise row; tt, 27 C reads 34.6 uVrms. Those figures are of the ring-amplifier cell with R_S = R_F = 517 kOhm. With the weak CMFB of the ringamp sizing notes (R_S = R_F = 80 rppd segments, about 2 MOhm) the same capacitors read 50.1 uVrms at ss, 125 C and 34.6 uVrms at tt, 27 C (`.venv/bin/python -m dufringsizer.cli budget --no-write --rounds 1`, run of 2026-12-20), just over the sizing target. The budget was not rerun into the design file, and its benches do not carry the common-mode correction branch yet; both come with the budget's next run.

The second simulation does not agree. A transient of one reset and one amplify phase with the budget's seeded trrandom sources reads 4.3 and 3.3 dB above the budget at tt, 27 C (two blocks of 256 seeds, each with a 2 sigma of 0.6 to 0.8 dB) and 3.5 dB above it at ss, 125 C (256 seeds, `make budget-trnoise`). At ss, 125 C that is 74.8 uVrms in band, over the noise row. Each switch source alone reads 0.6 dB above its line, within the 1 dB of scatter that 128 seeds leave. The ring amplifier's own noise is the gap: in the transient it reaches Ci 8.9 dB above what the static .noise lines give it. The noise rows therefore stay open on signoff/pending. The cure lies in the ring amplifier, not in the capacitors, because the phi1 part of the amplifier's noise reaches the input through g, which does not fall as the capacitors grow.

The tables of the last run are in [figures.md](figures.md), written by `make budget-report`.

## What the budget computes

Each line is input-referred, differential and in-band. A sampled white noise spreads over 0 to fs/2, so the band holds 1/OSR of it. The lines follow the plan's table. Each F and each transfer comes from ngspice at the nine points of the specification (tt, ss and ff at -40, 27 and 125 C, with the resistor and capacitor corners in step):

| Line | Formula | Measured by |
|---|---|---|
| Cs, sampling and transfer | (F_in + F_vcm) 2kT/Cs / OSR | the switch deck |
| DAC1, both phases | (F_ref + F_vcm) 2kT 31 Cu / Cs^2 / OSR | the switch deck |
| C_C reset sample | g^2 (noise across C_C in reset) / OSR | the reset deck, g from the phi1 deck |
| Summing node released from vcm | F_sum 2kT C_rel (C_rel q_in)^2 / C_rel^2 / OSR | the reset deck (C_rel), the phi1 deck (q_in) |
| Ring amplifier in phi1 | (noise on Ci in phi1, without the CMFB resistors) / h_in^2 / OSR | the phi1 deck |
| CMFB resistors | (the CMFB resistors' part of it) / h_in^2 / OSR | the phi1 deck |
| Common-mode charge correction | not counted: the branch is not built yet, and its capacitors are to be driven from one shared node | |

- **Switch deck** (benches/budget/switches.sp). Each switch network is closed at its bias in series with its cap_cmim: the input transmission gate at 0.25, 0.6 and 0.95 V (the worst one is F_in), the vcm transmission gate at 0.6 V, the DAC1 unit switches (pMOS at vrefp, nMOS at vrefn; F_ref is their mean, because over a zero-mean input each reference carries half of the units), the nMOS summing-node switch at 0.6 V and the reset switch at 0.55 V. F is the .noise integral at the capacitor's inner node over kT/C with the capacitance that the same deck measures by .ac. The widths are reference widths (input gate 10/20 um, vcm gate 5/10 um, unit switches 1 um p and 0.5 um n, summing-node switch 10 um, l = 0.13 um); F is a ratio and the integrator's sizing will set the real widths.
- **Phi1 deck** (phi1.sp). The ring-amplifier cell with Cs, 31 Cu, Ci, 0.3 pF of summing-node parasitic (a stand-in for the wiring and switch junctions until extraction) and the 1 pF load. DC-only inductors hold the operating point, core output to core input and summing node to vcm (design review R4), and the deck checks it: both inductors within 1 mV, output between 0.3 and 0.9 V, stage 1 between 5 and 2000 uA, summing nodes at vcm within 10 mV. The noise is read on Ci differentially at the capacitors' inner nodes, split by device into the CMFB resistors and the rest, and referred to the input by h_in, the measured transfer from the Cs bottom plates to Ci at 1 MHz. g is the transfer from a source in series with C_C over h_in, and q_in the transfer from charge on the summing nodes over h_in.
- **Reset deck** (reset.sp). The same cell in reset with the summing nodes on vcm gives the noise across C_C. A second copy, with the reset open and the summing node on the off summing-node switch, gives the capacitance C_rel that the phi2e switch samples as it opens.
- The cell is a probed copy of build/netlist/ringamp.spice: C_C's core side and the reset switch's core side become ports, so the benches can put a zero-volt or a random source there. The copy refuses a netlist whose lines it does not find once each.
- **Weighting.** The static phi1 and reset spectra carry the flicker noise of the core and a steep low-frequency rise of the floating summing node (in the density plot of the run of 2026-12-20 the phi1 density at tt, 27 C reaches 44 uV/rtHz at 1 kHz, against 11 nV/rtHz at 10 MHz). The reset stores the core's slow noise on C_C and the amplify phase takes it off again half a period later, so below fs/3 each spectrum is weighted by 4 sin^2(pi f / 2 fs); above fs/3 each configuration is counted once, in its own line. The density plot shows the weight. This assumes that the reset tracks the core's noise; the transient below shows that it does not fully.

![phi1 and reset noise densities at the worst point and at tt, 27 C](densities.png)

## Sizing

The search keeps Cu = Cs / 32 (the behavioural model's DAC1 gain of 1) and Ci = Cs (k1 = 1), and looks for the least capacitance a half, Cs + 31 Cu + Ci + C_C, whose worst point meets 50 uVrms. It scales the lines from the last measurement: the kT/C lines by their formulas with the measured F, the C_C line with the measured reset excess and a g recomputed from the inferred summing-node parasitic, and it holds the amplifier and CMFB lines at their measured values. Each pick is measured again at the nine points; the search stops when it picks a set already measured or after four rounds, and keeps the least capacitance that met the target. The first run of 2026-12-20 started from the architecture's first cut (Cs = 31 Cu = Ci = 4 pF, C_C = 5 pF), which read 50.1 uVrms at ss, 125 C, and measured three more sets within 49.8 to 50.6 uVrms; the optimum is flat. Two further runs from the written sizes moved C_C from 6.45 to 6.35 pF, and a search whose pick would save less than 1% of the capacitance now stops, so a run from the committed sizes measures one round and writes them back unchanged. The trade of C_C against the stage 1 current that the plan names is not made: the stage 1 current belongs to the ring-amplifier sizing.

Findings from the run:

- **The worst point is ss, 125 C**, not ff, 125 C with cap bcs as the plan expected. The capacitor corner moves the kT/C lines by 10%, but the C_C sample and the amplifier line grow most at ss, 125 C: the C_C sample reads 2.06 kT/C_C there against 0.05 at ff, -40 C.
- **The input transmission gate** reads F = 1.86 to 1.88 at 0.95 V, where its pMOS carries most of the conductance, against 1.40 at mid-rail. The pMOS unit switch to vrefp reads 1.85 to 1.87, the nMOS switches 1.01 to 1.04. These are the PSP models' figures at zero drain-source voltage.
- **The C_C sample** is not F_reset kT/C_C with F_reset of a switch (1.02 to 1.04): the reset loop suppresses the switch's own noise and the sample is the core's noise, 0.05 to 2.06 times kT/C_C after the weighting.
- **g** reads 2.05 to 2.07 and **h_in** 0.97 to 1.00, except 0.885 at ff, -40 C and 0.959 at ff, 27 C, where the rest-point loop gain at 1 MHz is lowest. By hand, g = (Cs + 31 Cu + Cp) / Cs = (3.451 + 3.342 + 0.3) / 3.451 = 2.055 against 2.061 measured at tt, 27 C, and h_in = Ci / Cs = 1 against 0.988. Both are now checked at every point of every round. g is a ratio of capacitors whatever the loop gain, so it must lie within 3% of (Cs + 31 Cu + Cp) / Cs at the point's capacitor corner. h_in is Ci / Cs times T / (1 + T) of the rest-point loop, so it must lie between 0.75 and 1.03 times Ci / Cs (a loop gain of at least 3 at 1 MHz). A deck whose probe amplitude is halved therefore fails its point instead of shrinking the capacitors.
- **The release capacitance** (517 to 572 fF) was compared once, at tt, 27 C, with two second figures (tests/test_budget_release.py, about 3 s). The reset deck reads 547.7 fF at 50 MHz. A charge of 20 aC injected into the released summing node reads 573.1 fF after 1/(2 pi 50 MHz), +4.6%, where a leak through R_F and the larger capacitance below 50 MHz both push the step high (-1% to +7% when read an octave earlier or later; the test allows 10%). A hand figure from the .op device capacitances reads 544.0 fF, -0.7% (the test allows 5%): Cp 300 fF, the off summing-node switch 8 fF, and C_C in series with the core input, 221 fF. The core input is the stage 1 gates (33 fF) and their gate-drain overlap of about 7.7 fF times the stage 1 gain (about 195 fF). The R_F path to cm adds the remaining 19 fF at 50 MHz, but it grows to 710 fF at 5 MHz, so C_rel reads 1255 fF at 5 MHz and 509 fF at 100 MHz. A factor of 2 or 2 pi in the deck's formula misses both figures.
- **The released summing node is not stable on its own.** The real part of its admittance is negative from about 7 to 22 MHz, and a longer transient of the release configuration (a scratch run outside the project) grows an oscillation near 12 MHz to a rail-to-rail output within about 130 ns. Below about 25 MHz the .ac figure is therefore not a physical capacitance. At 50 MHz it is, and the summing node floats for only 0.3 ns before phi1 closes the loop. The 1e9 H inductor that holds the operating point in the .ac decks cannot be used in a transient, because ngspice leaves the operating point at the first step and the output runs to a rail, so the charge-step deck holds it with 1 GOhm instead (11 mV from the core input, -0.04% on the .ac figure).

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
| tt, 27 C, all | 1 to 256 | 227.9 | 138.5 | +4.32 dB | 0.75 dB |
| tt, 27 C, all | 257 to 512 | 201.9 | 138.5 | +3.27 dB | 0.62 dB |
| ss, 125 C, all | 1 to 256 | 299.2 | 199.7 | +3.51 dB | 0.72 dB |
| tt, 27 C, Cs source alone | 1 to 128 | 95.1 | 88.6 | +0.61 dB | 1.03 dB |
| tt, 27 C, DAC1 source alone | 1 to 128 | 87.2 | 81.3 | +0.61 dB | 1.03 dB |
| tt, 27 C, parasitic source alone | 1 to 128 | 21.2 | 19.8 | +0.60 dB | 1.03 dB |
| tt, 27 C, core source alone | 1 to 128 | 184.0 | 65.8 (C_C, amplifier and CMFB lines) | +8.93 dB | 1.02 dB |

The runs of 2026-12-20 (`make budget-trnoise`, 5 workers) are in [figures.md](figures.md). A cycle's variance over OSR is the in-band figure: 299.2 uVrms a cycle is 74.8 uVrms in band. The replay test (tests/test_budget.py) runs the deck at tt, 27 C twice with seed 5 and once with seed 6, and requires the same Ci from both runs of seed 5 and a different one from seed 6. The three one-source switch runs draw the same Gaussian values from the same seeds, so they read the same difference and are one estimate, not three. They sit 0.6 dB above their lines, within their scatter. The two blocks at tt, 27 C differ by 1.05 dB, about 2.1 standard deviations of their difference by their own scatter. That is unlikely but not impossible, and it was not looked into further. The two blocks together read +3.8 dB. A first run of the same comparisons, while the silent sources were still written as zero-rms trrandom, read +4.33, +3.28 and +3.51 dB for the three all-source rows and +9.05 dB for the core source, and +0.12 dB for the Cs source, whose values were then a different draw. The trnoise runs before it (not repeatable) read +4.32, +3.01 and +2.61 dB, the core source +8.52 dB and the switch sources 0.9 to 1.6 dB under their lines.

Scratch runs (not in the project, with the same bench and its trnoise sources at tt, 27 C, 17 ps core steps and the earlier C_C of 6.45 pF) looked at the core source:

- Gated to one phase (48 seeds), it put 34 uVrms a cycle on the input from the reset alone and 161 uVrms from phi1 alone, against 52 and 39 uVrms from the static C_C and amplifier lines. So the reset stores less of the core's noise than the stationary .noise of the reset configuration says, and the phi1 part is four times the static line. The reset switch (1 um, 9.0 kOhm at tt, 27 C by a scratch .op) and 6.45 pF of C_C make 58 ns without the loop's help, against a 10 ns reset; whether the loop gain speeds the reset enough was not looked into here.
- The phi1 excess grows with the source: scaled by 0.3, 1 and 3 in amplitude it read +7.3, +8.4 and +10.4 dB over the lines (48 and 64 seeds). With the source's steps at 0.47 ns instead of 17 ps it read +9.2 dB, so the excess is not the source's bandwidth.
- Without the 0.15 V step it read +6.6 dB, and the Cs source alone read -5.7 dB: with no slewing, the dead zone leaves most of a small charge on the summing node.

So the ring amplifier turns its input noise into more charge on Ci than its rest-point small-signal model does, and the effect is strongest when it slews and stops. The static .noise lines are what the plan asks for, and they size the capacitors; they are not a bound on the integrator's noise. The ring-amplifier sizing must carry the transient figure.

## Not done, and where it stands

- Extraction parasitics: the 0.3 pF summing-node parasitic is a stand-in. The noise row on the extracted integrator comes with the sign-off benches.
- The common-mode charge correction is not built, so it has no line.
- The transient models the core's noise as white; its flicker noise is left out there, and the static lines weight it as described.
- The transient starts from a DC reset. The figures of later cycles of a clocked run, after a full cycle with the opposite step, come with the clocked-operation work.
- The switch widths are reference widths, and the integrator's sizing sets the real ones; F does not depend on the width, but the widths were not varied in a run.

## Seconds per run

On an idle machine the three decks took 0.33 to 0.37 s (switches), 0.58 to 0.62 s (phi1) and 0.53 to 1.09 s (reset) on one thread each, and a round of nine points 10 s with 8 workers (run of 2026-12-20 in figures.md); a run from the first cut takes four or five rounds, 45 to 60 s. The kT/C check is one run of 0.35 s. The transient takes 3 to 8 s a seed on one thread, and `make budget-trnoise` (three blocks of 256 seeds and four of 128, each with its silent run) ran in about 35 minutes with 5 workers. It stays out of CI. On 2 cores the unit tests of the budget, with one budget round and two kT/C runs, add about half a minute.

## Commands

| Command | What it does |
|---|---|
| `make budget` | `dufringsizer budget`: measures, sizes, prints the tables and writes [capacitors] and c_c into design/integrator1.toml |
| `make ktc-check` | the prediction check's kT/C line and phase count |
| `make budget-trnoise` | the transient comparisons of the table above: tt, 27 C and ss, 125 C, a second block at tt, 27 C and each source alone (`python -m dufringsizer.budget.trnoise --only SOURCE` for one) |
| `make budget-report` | figures.md, lines.png and densities.png from the last runs |
