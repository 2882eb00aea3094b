Design review
=============

The plan of the first integrator was reviewed before any design work, from the
requirements and the plan alone. The table keeps each fault that could be shown
with its failing case, the fix, and the test or run that covers it. Where that
test comes with a later part, the row says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The C_C reset sample was missing from the noise budget. At C_C = 1 pF,
       125 C and cap bcs it adds about 55 uVrms, and the total reaches about
       80 uVrms against the 60 uVrms row.
     - high
     - Budget lines for the C_C reset sample and for the summing node released
       from vcm. First cut moves to Cs = 31 Cu = Ci = 4 pF and C_C = 5 pF a side,
       sized to 50 uVrms at the worst point.
     - The noise budget (noise budget notes): tests/test_budget.py checks the
       lines against the hand formulas (test_lines_follow_the_plan_formulas,
       test_ktc_of_one_picofarad_at_300_kelvin). The C_C line comes from .noise
       of the reset configuration through the measured g, the release line
       from the measured release capacitance, which
       tests/test_budget_release.py compares with a charge step and a hand
       figure. The seeded transient with the trrandom sources reads +3.3 to
       +4.3 dB at tt, 27 C and +3.5 dB at ss, 125 C over the budget, from the
       ring amplifier's own noise, so the amplifier line stays on
       signoff/pending; the noise row comes with the noise bench (pending).
   * - R2
     - The paper's resistive CMFB holds the output common mode at the core trip
       point, 80 to 106 mV below vcm over the nine points.
     - high
     - The ringamp cell senses the output common mode with R_S into node cm
       and feeds it through R_F into the summing nodes, which the integrator
       holds at vcm. The common-mode error is thus referred to vcm and corrects
       the charge on Ci in every amplify phase.
     - The ringamp sizing runs report the reset point at every corner
       (ringamp sizing notes). The cm_error row comes with the clocked bench
       and is pending.
   * - R3
     - The kT/C check compared the two-phase, two-half budget line with .noise
       of one phase, a 3 dB miss that the planted fault would have matched.
     - high
     - The kT/C line compares the per-phase differential 2 kT/Cs with .noise of
       the differential sampling network within 0.5 dB. The phase count has its
       own line.
     - make ktc-check (dufringsizer.budget.ktc) reads +0.13 dB on both lines;
       tests/test_budget.py runs it on the tool and on a copy with the
       ktc_factor patch (test_unpatched_tool_passes_the_ktc_line,
       test_ktc_factor_fault_fails_the_ktc_line), and signoff/integrator1.toml
       plants the same patch as a [[fault]].
   * - R4
     - Behind C_C the differential loop gain is zero at DC, a 1 MOhm CMFB
       resistor costs 12 dB at ss, -40 C, and ngspice exits 0 from a wrong
       operating point.
     - high
     - The loop-gain bench holds the rest point with a large inductor from core
       output to core input and probes at the core output. The CMFB resistors
       are sized against the rest output resistance of stage 3. Static benches
       check their operating point.
     - R_S sizing in the ringamp sizing notes. The noise budget's static
       benches hold the rest point with DC-only inductors and fail on a wrong
       one (tests/test_budget.py: test_wrong_operating_point_fails). The
       dc_gain row and its bench test come with the loop-gain bench (pending).
   * - R5
     - The first block equation paired u[n-1] with v[n-1], which the phases
       cannot realise. The STF peaks to 2.24 and the largest amplify step
       reaches 0.31 V.
     - medium
     - The block equations use the realisable instants, and the model settles
       k1, k5 and the u sampling instant from the swings.
     - tests/test_model_transfer.py: test_first_integrator_pairs_u_n_with_v_n_minus_1
       on the sympy solution of the block equations, and
       test_simulation_equals_the_derived_transfers on the phase-level
       kernel. tests/test_model_coefficients.py: test_committed_loop_is_the_choice
       reruns the coefficient study (behavioural model notes). The chosen
       k5 = 2 with u sampled at the end of phi1 keeps the largest amplify
       step at 0.282 V over the band. The step row itself comes with the step
       bench (pending).
   * - R6
     - A 5 kOhm R_OS leaves stage 3 in moderate inversion, and the loop rings
       with a 0.7 V limit cycle and draws over 800 uA.
     - high
     - R_OS is set from the stage 3 thresholds (near 25 kOhm), stage 3 rests in
       weak inversion, and a sizing is accepted only when a transient of the
       amplify network settles from rest at every point, with ff, 125 C and
       ss, -40 C as the bounding points.
     - The ringamp sizing runs at eleven points (ringamp sizing notes). The
       settling and current rows come with the step and clocked benches
       (pending).
   * - R7
     - The lv models are valid only to 10 um a finger, and a 32 um single finger
       reads 1.27 mA where eight fingers read 0.78 mA, with no warning.
     - high
     - Fingers of at most 5 um. The finger count is derived in one function
       that refuses any size outside the model range, checked on the size as
       written, and any size off the 5 nm grid, and schematic and layout both
       call it.
     - tests/test_devices.py (a finger just past 10 um, a finger of 0.148 um and
       an off-grid total are refused) and LVS of the ringamp cell and the
       primitive test cells.
   * - R8
     - 270 offset samples of a 576-device netlist would take 51 to 90 minutes
       on 2 cores.
     - high
     - The offset row runs 30 samples at tt, 27 C. Each bench gets a time-point
       budget and its measured seconds a run.
     - The CI run time in the README's development notes. The noise budget
       records its seconds per ngspice run (noise budget notes); the bench
       budgets come with each bench.

Second review
-------------

These cases came from a reading of the plan and the specification. Each case
that held for the plan is listed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A CMFB that acts only in reset sets the core level but not the common-mode
       charge on Ci. With 4 fC of common-mode injection per clock into
       Ci = 4 pF the output common mode walks 1 mV per clock, so a clocked
       bench of ten clocks passes while the integrator drifts to a rail.
     - high
     - The plan's reset-only option is dropped. The ringamp CMFB stays connected
       in the amplify phase and moves charge into the summing nodes every
       cycle. The clocked bench must run to steady state with a stated input
       common-mode offset. The resistive path alone corrects a fraction
       T1 / ((R_S + R_F) Ci) of the common-mode charge a cycle, about 0.2% at
       1 MOhm: around the earlier cell at tt, 27 C, 40 fC a clock walked the
       output common mode by 328 mV in 40 clocks (ringamp sizing notes,
       earlier runs). The switched-capacitor correction of review C1 below
       now does the work of each cycle.
     - The common-mode deck of the sizing runs (review C1). The cm_error row
       and its clocked bench are pending, with this rule in the pending
       reason.
   * - S2
     - The load on voutp and voutn was not defined, so the settling row could
       pass on an unloaded output and fail once the second integrator samples it.
     - medium
     - Every sizing run and bench carries the second integrator's sampling
       capacitor on each output (1 pF a side until the second integrator is
       sized).
     - The case holds for the hand-sized ringamp. At tt, 27 C its sizing step
       bench reads +0.94 mV at 9 ns unloaded and -1.67 mV with 1 pF a side
       (ringamp sizing notes, output load). The sizing runs carry the load.
       The step and clocked benches are pending, with this rule in the
       pending reason.
   * - S3
     - Resistor corners in step with the MOS corners hide both extremes of the
       dead zone. ss with res bcs at -40 C has about 20% less R_OS drop than
       the tested ss point.
     - high
     - The sizing runs add ss with res bcs at -40 C and ff with res wcs at
       125 C.
     - The case holds for the hand-sized ringamp. The R_OS drop at ss, res bcs,
       -40 C is 0.33 V, and that point is the first to limit-cycle when R_OS is
       shortened to 44 um or stage 3 widened (ringamp sizing notes, variants).
       The sizing runs cover both crossed points. Project runs of the step and
       clocked benches on the extracted netlist at those points come with
       those benches (pending).
   * - S4
     - DAC1 drive was described both as externally gated and as valid before
       the amplify phase, so a reading with ungated levels shorts vrefp and
       vrefn to vcm through the 62 units.
     - medium
     - Replaced by the decision of review C5 below: the gating stays outside
       the block, which takes pre-gated unit controls selp[i] and seln[i],
       asserted only while phi1 is high, with vcm on the phi2 switches when
       neither is. The earlier reading (ungated dp[i] and dn[i], gated inside
       the block) is dropped.
     - Not built yet. The rule is in the pending reason of the first
       integrator's sizing row.

Review of the changed plan, after the ring-amplifier cell
---------------------------------------------------------

The first cell changed the plan: a common-mode correction in every Φ1, a
defined output load, two crossed resistor corners and one DAC1 encoding. The
review of that change and its amendment after a feasibility probe are listed
here with what now covers each case. The ringamp sizing notes hold the runs
named below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The steady common-mode error is d/α. For 40 fC a cycle on Ci = 4 pF the
       20 mV row needs α ≥ 0.5, which takes R_S + R_F ≤ 4.5 kOhm at the
       summing node and costs 39 to 47 dB of stage 3 gain against R_S.
     - high
     - A switched-capacitor common-mode charge correction is the baseline and
       the resistive CMFB stays weak. After the amendment below the bound is
       α ≥ 0.1 with a steady error of at most 10 mV under 4 fC a cycle.
     - The correction branch (c_q in design/integrator1.toml, two capacitors
       on each summing node driven from the two outputs in Φ1) is in the
       step, cycle and common-mode decks. The common-mode deck runs at the
       eleven sizing points twice, quiet and with full-scale steps, and reports
       α, d, d/α and the measured worst (ringamp sizing notes, common-mode
       correction). R_S = R_F = 80 rppd segments, about 2 MOhm each. The quiet
       run meets the bound at five of the six points where one decay fits
       (ff, 27 C reads -10.7 mV); five cold or slow points show no single
       decay, and under full-scale steps the common mode drifts at ff, -40 C
       and ff, 27 C. Those misses and the cm_error row, which comes with the
       clocked bench, stay on signoff/pending.
   * - C2
     - Resistors connected in Φ1 put 8 m α kT Ci/(Cs² OSR) into the band
       whatever their values; at α = 0.5 and 125 C that is 19.5 uVrms at the
       summing node.
     - high
     - A budget line for the resistive part, a weak resistive CMFB, and
       correction capacitors driven from one shared node so that their noise
       is common mode.
     - ``make cmfb-noise`` (tests/test_ringamp_cm.py:
       test_cmfb_noise_against_the_resistors) compares the .noise of the
       cell's R_S and R_F with 8 kT/R_F and the formula at tt, 27 C. They
       agree at 1 kHz; over the Φ1 window the density rises where the
       chains' capacitance to the substrate takes over, and the line reads
       2.0 uVrms against the formula's 0.64 uVrms, small against the 50 uVrms
       target. The budget's CMFB line comes from the static Φ1 .noise with
       per-device parts (noise budget notes).
   * - C3
     - From a common mode at vcm the error after N cycles is
       (d/α)(1 - (1 - α)^N); with α = 0.05 and d = 1.1 mV twelve cycles read
       10.1 mV while the steady error is 22 mV.
     - high
     - As amended: the bench starts from a stated common-mode offset, fits α
       and d from the decay, and reports the greater of the measured error
       and d/α.
     - dufringsizer.ringamp.cm_fit; tests/test_ringamp_cm.py:
       test_the_failing_case_of_review_c3_reads_its_steady_error (that case
       reads 22 mV), test_a_slow_correction_reports_the_steady_value. The
       common-mode deck starts 30 mV above vcm and fits the cycles after
       start-up.
   * - C4
     - The crossed points differ from the locked ones by up to 22% in R_OS
       drop, so a change that passes the nine points and limit-cycles at the
       crossed ss point would leave CI green.
     - medium
     - The two crossed points become [[corner]] entries of the project's
       sign-off configuration for every row.
     - The sizing runs carry both crossed points. The [[corner]] entries come
       with the sign-off benches (pending rows of the settling, current and
       cm_error benches).
   * - C5
     - The port table gated the DAC1 unit drive inside the block while the
       operating-point table and the CI budget put it outside; gating inside
       adds 250 to 500 devices and stretches the transients past the CI budget.
     - medium
     - The gating stays outside. The block takes pre-gated selp[i] and
       seln[i], asserted only while phi1 is high, with one encoding in the
       port table.
     - Not built yet: it comes with the first integrator's schematic, and its
       pending reason carries the rule. S4 above now reads this decision.

Review of the probe structure
-----------------------------

The design review records one review of the structure that the Risks propose for the ring amplifier.
None of its cases is covered yet; each comes with the structure study and the
sizing search.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - With the header and footer limiting stage 2, a metal short across R_OS
       raises the pair current only to about 641 uA, under the 800 uA row.
     - high
     - The short_ros patch is a drain-to-drain metal short, run on the
       extracted netlist at the eleven points before the structure is
       adopted; if the row still passes, the case stays as a listed miss.
     - Not built yet (short_ros pending).
   * - P2
     - The reset loop is about 2.8 times faster than the amplify loop against
       the same stage delays, and a reset ring leaves 1.8 to 4.9 mV at the
       input that changes from cycle to cycle.
     - high
     - A reset-settling figure at the eleven points, with the residue at the
       end of Φ2 referred to the input as a sizing bound, and the offset
       Monte Carlo also at the crossed ss point.
     - The reset residue of the clocked sizing bench (dufringsizer/clocked.py,
       bound 0.2 mV) at the eleven points in ``make sizing``; the sizing notes
       hold the run. tests/test_clocked.py compares the residue at tt, 27 C
       with a hand reading of the waveform. The offset Monte Carlo at the
       crossed ss point is not built yet.
   * - P3
     - Mismatch at ss, res bcs, -40 C spreads the stage 3 rest current from
       0.19 to 0.54 uA a half and the stage 3 depth by about ±13 mV.
     - medium
     - A fixed-seed mismatch run of the step and loop-gain benches at the
       crossed ss point for every chosen candidate.
     - Not built yet: it comes with the sizing search.

Review after the noise budget
-----------------------------

The noise budget's transient check and later probes of clocked operation led
to a further review of the plan. K1 and K2 are the probes' own findings, which
changed the plan before the review; N1 to N5 are the review's.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - After a full-scale Φ1 the reset loop (the whole core in unity feedback
       through the reset switch) falls into a differential limit cycle, 26 mV
       peak to peak at the core input with a 16.6 ns period at tt, 27 C, so
       each Φ1 carries memory of the one before. Every sizing bench started
       from a DC reset and saw none of it.
     - high
     - The reset scheme becomes part of the core's structure, every dynamic
       bench starts after a full cycle with the opposite step, and the sizing
       bounds the reset residue at 0.2 mV and allows no limit cycle in either
       phase.
     - The clocked sizing bench (dufringsizer/clocked.py) in ``make sizing``
       shows it on the committed cell: a limit cycle in the long reset at 8 of
       11 points and residues of 7 to 30 mV at the input (sizing notes).
       tests/test_clocked.py runs the bench at tt, 27 C and requires the
       limit cycle to show. The cure is the reset-structure issue.
   * - K2
     - The budget's transient deck, run twice with seed 1, gave two
       different Ci values. trnoise does not repeat from ``.options seed``
       or ``setseed`` in this ngspice, so a trnoise figure cannot be replayed.
     - high
     - Every random source of a bench that makes a figure is trrandom,
       seeded with ``setseed``. The budget writes the trnoise sources beside
       trrandom twins of the same density, and the transient check runs the
       twins. Their steps are placed off the clock edges, which a step a few
       picoseconds early stops with "timestep too small".
     - tests/test_budget.py: test_a_seed_replays_and_another_seed_differs
       (the transient deck with one seed twice and a second seed),
       test_each_trnoise_source_has_a_trrandom_twin_of_the_same_density,
       test_a_source_that_steps_on_a_clock_edge_fails. The transient figures
       of the noise budget notes were rerun with the twins.
   * - N5
     - The requirements ask the tool to write trnoise sources, which do not
       repeat, so a gating bench that used them would read a new figure at
       each landing.
     - medium
     - As K2. The README states the substitution.
     - As K2.
   * - N1
     - A seeded transient at every point of the locked rows (fifteen points,
       and again for the quarter_cs fault) takes about 49 minutes on 2 cores
       on the ring-amplifier cell alone, over the CI budget.
     - high
     - The noise row's figure is the switch lines and the final-approach
       amplifier line by .noise. The seeded transient runs outside CI at
       every point, and in CI only at the worst point and at tt, 27 C.
     - The final-approach line is built (``dufringsizer budget``, noise budget
       notes). The noise bench on the extracted integrator, ``make
       noise-transient`` and the CI transient check come with the first
       integrator's sign-off benches.
   * - N2
     - Ci keeps the previous cycle's incomplete transfer, so a step bench
       that compares against a settled start's long phase reads an error of
       the previous opposite step as about two thirds smaller, or an error of
       one sign 1.67 times larger.
     - high
     - The reference is a twin of the same clocked history whose last Φ1 is
       stretched, and the reset residue is printed as its own figure.
     - The clocked 9 ns error of the clocked sizing bench (a twin with the
       second Φ1 stretched to 200 ns), in ``make sizing``.
       tests/test_clocked.py: test_the_clocked_error_is_read_against_the_long_phase
       (an error of each sign), test_a_twin_with_another_history_fails. The
       sign-off step bench comes with the first integrator's sign-off benches.
   * - N3
     - At 32 samples the transient noise figure scatters by about 1 dB at
       1 sigma, and a repeating seed set can keep passing a block 1 dB over
       the row.
     - high
     - Every transient noise figure states its 2 sigma and its seed list, and
       a comparison with the tool uses at least 128 samples.
     - The amplifier-line check (128 seeds a point) and the clocked noise runs
       in the noise budget notes print 2 sigma, seeds and sample counts;
       tests/test_budget_clocked.py checks the clocked figure's scatter
       against a hand figure.
   * - N4
     - The amplifier's share at ss, 125 C needs a cut of about 4 dB, and a
       stage 1 twice as wide, which cut about 5 dB, drew 936 uA at ff, 125 C,
       over the 800 uA row.
     - medium
     - The sizing search holds the current at every point when it trades
       stage 1 for noise, and the structure study weighs a merged sampling
       and DAC1 array and a stage 1 biased toward weak inversion.
     - Not built yet: the sizing search and the structure study.
