* ringamp sizing: loop-probe gain of the amplify configuration at two rest points
* The loop is broken at each core output. The amplifier side (outp, outn) keeps
* the load and the cell's own R_S; the feedback side (fbp, fbn) carries Ci and the
* common-mode correction branch and takes the AC test signal through 1 F. DC-only
* inductors hold the rest point: core output to feedback side, core output to
* core input through a DC offset (zero at the zero-signal rest point, the step
* bench's final output against the reset output at the step rest point), and
* summing node to vcm, where the phi2e switch leaves it. At 1 kHz each inductor is
* 6e15 Ohm against 25 MOhm of C_C. The deck probes only nets
* that the extracted netlist keeps (ports and the core inputs ap, an), so it runs
* on the schematic's netlist and on the extracted one alike. The summing node reaches
* the core input through C_C, which the reset switch's off-resistance loads, so the
* gain falls below a corner that rises with leakage; the output node makes the first
* pole above it. The gain is the top of the flat part between the two, sought from
* 100 Hz to 1 MHz, and dufringsizer.ringamp reads the curve again to confirm that it
* is flat about its top and that the pole lies far above it.
.lib cornerMOSlv.lib @MOS@
.lib cornerRES.lib @RES@
.lib cornerCAP.lib @CAP@
.temp @TEMP@
.include @NETLIST@

vdd vdd 0 1.2
vcm vcm 0 0.6
vphir phir 0 0
xdut sump sumn outp outn phir vdd 0 ringamp

* DC-ONLY BREAK AND HOLDS
lhp outp hp 1e12
lhn outn hn 1e12
voffp hp xdut.ap dc 0
voffn hn xdut.an dc 0
lfp outp fbp 1e12
lfn outn fbn 1e12
lsp sump vcm 1e12
lsn sumn vcm 1e12

* AC TEST SIGNAL ON THE FEEDBACK SIDE
vtp tp 0 dc 0 ac 0.5
vtn tn 0 dc 0 ac -0.5
ctp tp fbp 1
ctn tn fbn 1

* SUMMING NODES: CS AND 31 CU FROM VCM, WIRING PARASITIC, CI AND THE CORRECTION BRANCH
* The capacitors come from the bench network of dufringsizer/ringamp.py, as in the step bench.
csp sump vcm @CS@
cup sump vcm @CU@
cpp sump 0 @CP@
cip sump fbp @CI@
cqpp sump fbp @CQ@
cqpn sump fbn @CQ@
csn sumn vcm @CS@
cun sumn vcm @CU@
cpn sumn 0 @CP@
cin sumn fbn @CI@
cqnp sumn fbp @CQ@
cqnn sumn fbn @CQ@

* LOAD ON THE AMPLIFIER SIDE
clp outp 0 @LOAD@
cln outn 0 @LOAD@

.control
set num_threads=1

* ZERO-SIGNAL REST POINT
op
let zero_out_p = v(outp)
let zero_out_n = v(outn)
let zero_hold_p_mv = 1000*(v(outp)-v(xdut.ap))
let zero_hold_n_mv = 1000*(v(outn)-v(xdut.an))
let zero_sum_p_mv = 1000*(v(sump)-0.6)
let zero_sum_n_mv = 1000*(v(sumn)-0.6)
print zero_out_p zero_out_n zero_hold_p_mv zero_hold_n_mv zero_sum_p_mv zero_sum_n_mv
ac dec 20 10 10G
let a_sum_db = db((v(outp)-v(outn))/(v(sump)-v(sumn)))
let a_core_db = db((v(outp)-v(outn))/(v(xdut.ap)-v(xdut.an)))
meas ac zero_gain_db max a_sum_db from=@FFROM@ to=@FTO@
meas ac zero_core_db max a_core_db from=@FFROM@ to=@FTO@
wrdata loopgain_zero.txt a_sum_db a_core_db
destroy all

* STEP REST POINT: THE OUTPUTS WHERE THE STEP BENCH ENDS
alter voffp dc=@OFF_P@
alter voffn dc=@OFF_N@
op
let step_out_p = v(outp)
let step_out_n = v(outn)
let step_hold_p_mv = 1000*(v(outp)-v(xdut.ap)-(@OFF_P@))
let step_hold_n_mv = 1000*(v(outn)-v(xdut.an)-(@OFF_N@))
let step_sum_p_mv = 1000*(v(sump)-0.6)
let step_sum_n_mv = 1000*(v(sumn)-0.6)
print step_out_p step_out_n step_hold_p_mv step_hold_n_mv step_sum_p_mv step_sum_n_mv
ac dec 20 10 10G
let a_sum_db = db((v(outp)-v(outn))/(v(sump)-v(sumn)))
let a_core_db = db((v(outp)-v(outn))/(v(xdut.ap)-v(xdut.an)))
meas ac step_gain_db max a_sum_db from=@FFROM@ to=@FTO@
meas ac step_core_db max a_core_db from=@FFROM@ to=@FTO@
wrdata loopgain_step.txt a_sum_db a_core_db
.endc
.end
