* ringamp sizing: one phi1 amplify phase from the reset state, 0.3 V differential output step
.lib cornerMOSlv.lib @MOS@
.lib cornerRES.lib @RES@
.lib cornerCAP.lib @CAP@
.temp @TEMP@
.include @NETLIST@
.options reltol=1e-4 method=gear

* SUPPLIES AND CLOCKS
* Reset opens at 1 ns, the summing nodes are released at 1.2 ns, the driven plates of the
* correction branch at 1.3 ns, and phi1 rises at 1.5 ns.
vdd vdd 0 1.2
vcm vcm 0 0.6
vphir phir 0 pwl(0 1.2 1.0n 1.2 1.1n 0)
vphi2e phi2e 0 pwl(0 1.2 1.2n 1.2 1.3n 0)
vphi2 phi2 0 pwl(0 1.2 1.3n 1.2 1.4n 0)
vphi1 phi1 0 pwl(0 0 1.5n 0 1.6n 1.2)

* INPUT SIDE OF CS
* The capacitors and the step on each Cs bottom plate come from STEP_BENCH in
* dufringsizer/ringamp.py, which also works the expected output step and the
* feedback factor of the gain estimate from them.
vinp inp 0 pwl(0 0.6 1.5n 0.6 1.6n @VIN_P@)
vinn inn 0 pwl(0 0.6 1.5n 0.6 1.6n @VIN_N@)

xdut sump sumn outp outn phir vdd 0 ringamp

* FEEDBACK NETWORK, P HALF
csp inp sump @CS@
cup sump vcm @CU@
cpp sump 0 @CP@
cip sump cip @CI@
s2p sump vcm phi2e 0 switch
s1p cip outp phi1 0 switch
shp cip vcm phir 0 switch
clp outp 0 @LOAD@

* FEEDBACK NETWORK, N HALF
csn inn sumn @CS@
cun sumn vcm @CU@
cpn sumn 0 @CP@
cin sumn cin @CI@
s2n sumn vcm phi2e 0 switch
s1n cin outn phi1 0 switch
shn cin vcm phir 0 switch
cln outn 0 @LOAD@

* COMMON-MODE CHARGE CORRECTION
* Driven plate qp takes outp and qn takes outn in phi1, both rest at vcm otherwise.
* Each summing node has one capacitor on each driven plate, so only the output
* common mode moves charge. c_q comes from the design file's correction branch.
cqpp sump qp @CQ@
cqpn sump qn @CQ@
cqnp sumn qp @CQ@
cqnn sumn qn @CQ@
sqp qp outp phi1 0 switch
sqn qn outn phi1 0 switch
sqpv qp vcm phi2 0 switch
sqnv qn vcm phi2 0 switch

.model switch sw vt=0.6 vh=0.1 ron=1 roff=1e13

.control
set num_threads=1
tran 10p 202n
let vd = v(outp)-v(outn)
let vc = (v(outp)+v(outn))/2
meas tran vd_9ns find vd at=10.5n
meas tran vd_end find vd at=201.5n
meas tran vd_max max vd from=1.5n to=201.5n
meas tran vd_pp_tail pp vd from=101.5n to=201.5n
meas tran vc_end find vc at=201.5n
meas tran supply_end find i(vdd) at=201.5n
meas tran supply_pp_tail pp i(vdd) from=101.5n to=201.5n
let error_mv = 1000*(vd_9ns-vd_end)
let overshoot_mv = 1000*(vd_max-vd_end)
let tail_pp_mv = 1000*vd_pp_tail
let amplify_rest_ua = -1e6*supply_end
let tail_supply_pp_ua = 1e6*supply_pp_tail
* meas has printed its own results, and each figure must appear once in the log
print error_mv overshoot_mv tail_pp_mv amplify_rest_ua tail_supply_pp_ua
wrdata step.txt v(outp) v(outn) v(sump) v(sumn) i(vdd) v(phi1)
.endc
.end
