* ringamp sizing: output common-mode drift of a delaying integrator under common-mode injection
.lib cornerMOSlv.lib @MOS@
.lib cornerRES.lib @RES@
.lib cornerCAP.lib @CAP@
.temp @TEMP@
.include @NETLIST@
.options reltol=1e-4 method=gear

* SUPPLIES AND CLOCKS
* Same phases as ringamp_cycle.sp, 40 periods of 20 ns.
vdd vdd 0 1.2
vcm vcm 0 0.6
vphir phir 0 pulse(1.2 0 1.0n 0.1n 0.1n 10.5n 20n)
vphi2e phi2e 0 pulse(1.2 0 1.2n 0.1n 0.1n 10.1n 20n)
vphi1 phi1 0 pulse(0 1.2 1.5n 0.1n 0.1n 9.6n 20n)

* COMMON-MODE INJECTION
* qinj into each summing node every period, just after the summing-node switches open.
* The pulse has an area of 1 ns times its height.
.param qinj=@QINJ@
iinjp 0 sump pulse(0 {qinj/1n} 1.3n 0.05n 0.05n 0.95n 20n)
iinjn 0 sumn pulse(0 {qinj/1n} 1.3n 0.05n 0.05n 0.95n 20n)

xdut sump sumn outp outn phir vdd 0 ringamp

* INTEGRATOR, P HALF
* Zero input and a mid-code DAC, so Cs and 31 Cu sit at vcm. Ci is open at its output
* side outside phi1 and keeps its charge from period to period. The capacitors come
* from STEP_BENCH in dufringsizer/ringamp.py, as in the step bench.
csp vcm sump @CS@
cup sump vcm @CU@
cpp sump 0 @CP@
cip sump cip @CI@
s2p sump vcm phi2e 0 switch
s1p cip outp phi1 0 switch
clp outp 0 @LOAD@

* INTEGRATOR, N HALF
csn vcm sumn @CS@
cun sumn vcm @CU@
cpn sumn 0 @CP@
cin sumn cin @CI@
s2n sumn vcm phi2e 0 switch
s1n cin outn phi1 0 switch
cln outn 0 @LOAD@

.model switch sw vt=0.6 vh=0.1 ron=1 roff=1e13

.control
set num_threads=1
tran 20p 801n
let vc = (v(outp)+v(outn))/2
meas tran cm_1 find vc at=10.9n
meas tran cm_10 find vc at=190.9n
meas tran cm_40 find vc at=790.9n
meas tran sum_40 find v(sump) at=790.9n
meas tran core_reset_40 find v(xdut.ap) at=780.5n
meas tran core_40 find v(xdut.ap) at=790.9n
let drift_10_mv = 1000*(cm_10-cm_1)
let drift_40_mv = 1000*(cm_40-cm_1)
let error_40_mv = 1000*(cm_40-0.6)
let residue_40_mv = 1000*(sum_40-0.6)
let core_error_40_mv = 1000*(core_40-core_reset_40)
print drift_10_mv drift_40_mv error_40_mv residue_40_mv core_error_40_mv
.endc
.end
