* ringamp sizing: clocked reset and amplify cycles of a delaying integrator, the steps of a fixed table
.lib cornerMOSlv.lib @MOS@
.lib cornerRES.lib @RES@
.lib cornerCAP.lib @CAP@
.temp @TEMP@
.include @NETLIST@
.options reltol=1e-4 method=gear

* SUPPLIES AND CLOCKS
* The pwl sources come from dufringsizer/clocked.py, which times each cycle:
* reset opens, then the summing-node switches, then the correction plates leave
* vcm, and phi1 rises 0.5 ns after the reset opened. A stretched phase only moves
* the later edges. pre ties each Ci output plate to its start level in the first
* reset only.
vdd vdd 0 1.2
vcm vcm 0 0.6
vphir phir 0 pwl(@PHIR@)
vphi2e phi2e 0 pwl(@PHI2E@)
vphi2 phi2 0 pwl(@PHI2@)
vphi1 phi1 0 pwl(@PHI1@)
vpre pre 0 pwl(0 1.2 0.8n 1.2 0.9n 0)
vstartp startp vcm @START_P@
vstartn startn vcm @START_N@

* INPUT SIDE OF CS
* Each Cs bottom plate leaves vcm in phi1 by half the cycle's charge step and
* returns while the summing nodes are held at vcm.
vinp inp 0 pwl(@VIN_P@)
vinn inn 0 pwl(@VIN_N@)

xdut sump sumn outp outn phir vdd 0 ringamp

* INTEGRATOR, P HALF
* Ci is open at its output side outside phi1 and keeps its charge from cycle to cycle.
csp inp sump @CS@
cup sump vcm @CU@
cpp sump 0 @CP@
cip sump cip @CI@
s2p sump vcm phi2e 0 switch
s1p cip outp phi1 0 switch
spp cip startp pre 0 switch
clp outp 0 @LOAD@

* INTEGRATOR, N HALF
csn inn sumn @CS@
cun sumn vcm @CU@
cpn sumn 0 @CP@
cin sumn cin @CI@
s2n sumn vcm phi2e 0 switch
s1n cin outn phi1 0 switch
spn cin startn pre 0 switch
cln outn 0 @LOAD@

* COMMON-MODE CHARGE CORRECTION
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
* wrdata prints times to numdgt digits; the default of 7 prints two close steps as one time
set numdgt=12
tran 20p @STOP@
let ci = v(cip)-v(sump)-v(cin)+v(sumn)
let core = v(xdut.ap)-v(xdut.an)
meas tran ci_start find ci at=@SETTLED@
meas tran ci_first find ci at=@FIRST_END@
meas tran ci_last find ci at=@LAST_END@
meas tran core_settled find core at=@SETTLED@
meas tran core_last find core at=@LAST_RESET@
wrdata @WAVE@ v(outp) v(outn) v(sump) v(sumn) v(xdut.ap) v(xdut.an) v(cip) v(cin) v(phi1) v(phir)
.endc
.end
