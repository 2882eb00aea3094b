# Behavioural model of the loop

![Output spectrum of the committed loop](spectrum.png)

With ideal blocks the committed loop reaches 91.0 dB SQNR for a -4.32 dBFS input at 182 kHz and OSR 16, against 90.45 dB from the textbook estimate. With 1% DAC1 unit mismatch DWA holds 84.9 to 86.9 dB over five seeds, where the same seeds give 50.2 to 63.3 dB without it. The largest Φ1 step over the band is 0.282 V, under the 0.3 V step of the settling row. Every figure on this page comes from `make model-report`, which writes the tables in [figures.md](figures.md) and the three plots here, unless another command is named.

## Loop

dufringsizer.model runs the third-order noise-coupled feed-forward loop of the reference paper (Pan and San, A Noise Coupled ΔΣ AD Modulator Using Passive Adder Embedded Noise Shaping SAR Quantizer, §2 and §3.1) at phase level. One clock period is a Φ2 followed by a Φ1, and instant n is the end of Φ2. Signals are in units of the differential full scale FS = 1.2 V.

| Block | Equation | Phase |
|---|---|---|
| Passive adder | y[n] = u[n] + o2[n], so V_X = y/2 against the half-scale reference | sampled at instant n |
| Quantizer | v[n] = y[n] + q[n], 32 levels at (2i - 31)/32 FS | SAR conversion in the next Φ1 |
| First integrator | o1[n] = o1[n-1] + k1 (u[n] - v[n-1]) | Φ1, DAC1 still holds v[n-1] |
| QNS feedback | f[n] = r[n] - r[n-1] with r = (y - v)/2 = -q/2 | after the conversion |
| Second integrator | o2[n+1] = o2[n] + k2 o1[n] + k5 u[n + t5] - k3 v[n] + k4 f[n] | Φ2 after that Φ1 |

The equations are written once, as plain functions in dufringsizer/model/blocks.py. The numba kernel calls the compiled functions, and dufringsizer.model.transfer calls the same functions with sympy symbols and solves them in the z domain, with h = z^-1/2 so that the k5 branch can sample between two instants. For k1 k2 = 1, k3 = 2 and k4 = 2 the solution is NTF = (1 - z^-1)^3 for any k5 and t5. With k4 = 0 it is (1 - z^-1)^2.

The five QNS capacitors are five stored residues. In period n the sampling pair holds r[n] on capacitors n mod 5 and (n - 2) mod 5. In the Φ2 that follows, capacitor n mod 5 feeds +r[n] and capacitor (n - 3) mod 5 feeds -r[n-1]. Each capacitor takes every role once in five periods, as the five states of the paper's QNS clock do.

DAC1 is 31 unit elements in thermometer code with a DWA pointer that advances by the code. DAC2 is binary weighted. Each element carries its own relative error, drawn from a normal distribution with the stated unit sigma, divided by the square root of the unit count for a DAC2 bit or a QNS capacitor. The three sigmas are separate options and share one seeded draw.

The first integrator takes a finite DC gain, a linear settling error, an output dead zone, an input-referred noise and an input offset. Because the ring amplifier is reset in Φ2, its output starts each Φ1 from the reset point, and the settling error and dead zone act on that step. Charge conservation at the summing node then leaves (1 - β) of the output error on Ci, with β = 0.325 the feedback factor of the plan's first-cut capacitors.

## Coefficients

![Largest Φ1 step over the band](phi1_step.png)

`dufringsizer coefficients --write` (`make coefficients`) sweeps k1 over 0.5, 0.75 and 1 with k2 = 1/k1, k5 over 1 and 2, and the k5 sampling instant over half a period before instant n, instant n and half a period after it. Each setting runs 12 tones spread over the band at -4.32 dBFS. The choice rule is as follows:

- The largest Φ1 step must stay within the 0.3 V step of the settling row, max |o1| and max |o2| within 0.5 FS, and the quantizer must not overload.
- Settings within 1 dB of the best worst-case SQNR count as equal.
- Among those, the largest k1 wins, because Ci = Cs/k1 and the amplifier noise grows with (Ci/Cs)^2. Then a setting that samples u at the end of Φ1 wins, because the second integrator samples there and needs no second k5 capacitor to hold u. Then the smaller step wins.

The study keeps k1 = 1, k5 = 2 and u sampled half a period after instant n. At k1 = 1 no other setting meets the bounds. Only k5 = 2 removes the input from o1 at DC, and the later sampling instant cuts the band-edge step from 0.421 V at instant n to 0.282 V. The reason is written into the [loop] section of design/integrator1.toml, and a test reruns the study and compares it with the committed section.

The Φ1 step here is |o1[n]| from the reset point, because the core output is tied to its input while phir is high. The change of o1 from one Φ1 to the next is printed beside it (0.293 V at 182 kHz). The plan's planning figure of 0.29 V matches that change, not the step from the reset point.

## Findings

- A binary DAC2 limits the loop. Its errors enter at the second integrator, so only the first integrator shapes them. At 1% unit mismatch the loop reads 69.1 to 75.1 dB over five seeds, at 0.3% 79.3 to 84.6 dB and at 0.1% 86.8 to 89.2 dB. The second integrator of the next release must take this into account.
- The dead zone costs far more than a linear settling error. A linear error of 0.1 to 5% costs at most 0.6 dB, because it acts as a small coefficient error. An output dead zone of 0.3 mV costs 6.6 dB and 1 mV costs 16.2 dB, because steps smaller than the dead zone are lost. The hand-sized cell's 0.45 mV summing-node residue (ringamp sizing notes) is about 1.4 mV at the output (0.45 mV / β).
- A finite DC gain of 30 dB or more moves the SQNR by less than the ±0.5 dB scatter between tones. 20 dB costs 2.4 dB. In the loop the 55 dB gain row therefore matters through the dead zone and small-step loss that come with a low gain, not through the leak itself.
- 60 uVrms of input-referred noise gives 78.3 dB, so the noise row and the 78 dB SNDR stretch row are about equally tight.
- The 0.3 V step bound holds up to about -3.5 dBFS (0.295 V at the band edge). At -3 dBFS the step reaches 0.303 V, and at -2 dBFS the quantizer overloads.
- Sampling u at the end of Φ1 raises the out-of-band STF to 9.5 dB at fs/4 and 14.0 dB at fs/2, where sampling at instant n gives 7.0 and 0 dB. Input content near fs/2 therefore reaches the quantizer 14 dB larger, and the input filtering must allow for that.
- 1% QNS unit mismatch alone reads 89.0 to 91.1 dB over the five seeds, within the scatter of the ideal loop.
- With Cs = 31 Cu, as the plan's first cut has it, each DAC1 unit moves 1/31 of Cs FS while the quantizer levels are 1/32 apart. The signal drops by 0.28 dB, and the input no longer cancels in o1, so the largest Φ1 step grows from 0.282 to 0.298 V. The noise budget should size Cs = 32 Cu. The case is tests/cases/loop_cs_31cu.toml.

The later variant of the loop (Nahar and Khleaf, Delta-sigma ADC modulator for multibit data converters using passive adder entrenched second order noise shaping, §2 and §3) runs as `dufringsizer model --variant second_order_4bit`. It is read as two integrators without noise coupling and a 4-bit quantizer, at the paper's OSR of 18 and 20 MHz clock. It reads 71.2 dB at -4.32 dBFS. The paper's figures do not add up across its text and are context only.

## Checks

| Check | Test | Result |
|---|---|---|
| NTF = (1 - z^-1)^3 for k5 of 1, 1.5 and 2 at every instant, (1 - z^-1)^2 without coupling | tests/test_model_transfer.py | passes |
| First integrator pairs u[n] with v[n-1] (design review R5) | test_first_integrator_pairs_u_n_with_v_n_minus_1 | passes |
| Kernel outputs v, o1 and o2 equal the sympy transfers applied to u and q, sample by sample, within 1e-12 | test_simulation_equals_the_derived_transfers | passes |
| Noise spectrum against \|NTF\|^2 Δ^2/12 in eight bands from fs/64 to fs/2, within 1 dB | test_noise_spectrum_follows_ntf | passes, within 0.6 dB |
| In-band noise slope over OSR 8 to 64, -21.07 and -15.05 dB per doubling within 1 dB | test_noise_slope_against_osr | -21.02 and -15.19 at 100 kHz |
| First integrator alone with a constant input: the output and the charge kept on Ci against hand figures for a finite gain of 40 dB, a 10% settling error and a dead zone | test_finite_gain_against_hand_figures, test_settling_error_against_hand_figures, test_dead_zone_against_hand_figures | passes |
| QNS rotation with 5% capacitor mismatch against a second loop written from the paper's five states, sample by sample | test_qns_rotation_against_the_paper_states | equal |
| Mean SQNR of four tones against the textbook 90.45 dB within 1 dB | test_sqnr_against_textbook | 90.31 to 90.95 dB |
| DWA at least 20 dB above no DWA for every seed 1 to 5 at 1% DAC1 mismatch, at least 10 dB with every capacitor at 1% | test_dwa_beats_no_dwa_* | smallest margins 23.1 and 11.6 dB |
| 60 uVrms input noise against the hand figure of -82.7 dBFS in band, 1 mV offset against the mean output | test_input_noise_against_hand_figure, test_offset_against_hand_figure | passes |
| Configuration, stimulus, quantizer overload, coefficient bounds and choice, each just past its limit | tests/test_model_loop.py, tests/test_model_coefficients.py | passes |
| Missing, garbled or incomplete loop files | tests/test_cli.py | fail with a clear error |

The spectrum uses a Kaiser window with β = 20. Its leakage is below -166 dB beyond 8 bins, so the tone is taken as its bin ± 8, and bins 0 to 8 are left out for DC. A 0.9 FS tone above the band moves a -170 dB floor by less than 5% (test_no_leakage_of_a_strong_out_of_band_tone).

## Performance

`make model-benchmark` ran the whole model (input, kernel with DWA and 1% DAC1 mismatch, 2^16 samples) at 2.8 to 3.5 M samples/s over five runs on one thread of the 2.0 GHz Xeon of the development machine, depending on the load from other jobs. The first call in a process compiles the kernel, or loads it from numba's cache, in about 3 s.

## What the model leaves out

- The quantizer is ideal. SAR DAC errors, comparator offset and noise are not modelled. QNS capacitor mismatch acts on the fed-back charge but not on the passive-adder weights.
- The ring amplifier's slew and ring are not modelled, only a linear settling error and a dead zone. The loop bench for the SNDR stretch row carries the extracted figures.
- The integrators neither clip nor saturate. Their swings are reported, and the coefficient study bounds them.
- Input noise is white. There is no flicker noise.
