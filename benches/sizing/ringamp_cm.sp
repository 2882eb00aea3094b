* ringamp sizing: output common mode of a delaying integrator, from a stated offset over clocked cycles
.lib cornerMOSlv.lib @MOS@
.lib cornerRES.lib @RES@
.lib cornerCAP.lib @CAP@
.temp @TEMP@
.include @NETLIST@
.options reltol=1e-4 method=gear

* SUPPLIES AND CLOCKS
* Period 20 ns with the phases of ringamp_cycle.sp. phi2 holds the driven plates of
* the correction branch at vcm; it falls after phi2e and rises after phi1 has fallen.
* pre ties each Ci output plate to vcm plus the stated offset in the first reset only.
vdd vdd 0 1.2
vcm vcm 0 0.6
vphir phir 0 pulse(1.2 0 1.0n 0.1n 0.1n 10.5n 20n)
vphi2e phi2e 0 pulse(1.2 0 1.2n 0.1n 0.1n 10.1n 20n)
vphi2 phi2 0 pulse(1.2 0 1.3n 0.1n 0.1n 9.9n 20n)
vphi1 phi1 0 pulse(0 1.2 1.5n 0.1n 0.1n 9.6n 20n)
vpre pre 0 pwl(0 1.2 0.8n 1.2 0.9n 0)
vstart start vcm @START@

* INPUT SIDE OF CS
* Four sources in series on each side move each Cs bottom plate from vcm in phi1:
* a step in every phi1, a step in every second phi1 from the first, and one step
* each in the first and in the second phi1 only. The signal run takes the step bench's
* step in every phi1 with twice the opposite step in every second one and half the
* step in the first, so each amplify phase is a full-scale step that follows the
* opposite one and the differential output alternates about zero. The quiet run
* takes half the opposite step in the first phi1 and half the step in the second,
* then no signal, so its output returns to zero after a full cycle each way.
vap1 inp ap1 pulse(0 @STEP_P@ 1.5n 0.1n 0.1n 10.3n 20n)
vap2 ap1 ap2 pulse(0 @DOUBLE_P@ 1.5n 0.1n 0.1n 10.3n 40n)
vap3 ap2 ap3 pulse(0 @FIRST_P@ 1.5n 0.1n 0.1n 10.3n 1u)
vap4 ap3 vcm pulse(0 @SECOND_P@ 21.5n 0.1n 0.1n 10.3n 1u)
van1 inn an1 pulse(0 @STEP_N@ 1.5n 0.1n 0.1n 10.3n 20n)
van2 an1 an2 pulse(0 @DOUBLE_N@ 1.5n 0.1n 0.1n 10.3n 40n)
van3 an2 an3 pulse(0 @FIRST_N@ 1.5n 0.1n 0.1n 10.3n 1u)
van4 an3 vcm pulse(0 @SECOND_N@ 21.5n 0.1n 0.1n 10.3n 1u)

* COMMON-MODE DISTURBANCE
* qinj into each summing node every period, just after the summing-node switches open.
* The pulse has an area of 1 ns times its height.
.param qinj=@QINJ@
iinjp 0 sump pulse(0 {qinj/1n} 1.3n 0.05n 0.05n 0.95n 20n)
iinjn 0 sumn pulse(0 {qinj/1n} 1.3n 0.05n 0.05n 0.95n 20n)

xdut sump sumn outp outn phir vdd 0 ringamp

* INTEGRATOR, P HALF
* Ci is open at its output side outside phi1 and keeps its charge from period to
* period. The capacitors come from the bench network of dufringsizer/ringamp.py.
csp inp sump @CS@
cup sump vcm @CU@
cpp sump 0 @CP@
cip sump cip @CI@
s2p sump vcm phi2e 0 switch
s1p cip outp phi1 0 switch
spp cip start pre 0 switch
clp outp 0 @LOAD@

* INTEGRATOR, N HALF
csn inn sumn @CS@
cun sumn vcm @CU@
cpn sumn 0 @CP@
cin sumn cin @CI@
s2n sumn vcm phi2e 0 switch
s1n cin outn phi1 0 switch
spn cin start pre 0 switch
cln outn 0 @LOAD@

* COMMON-MODE CHARGE CORRECTION
* Driven plate qp takes outp and qn takes outn in phi1, both rest at vcm otherwise.
* Each summing node has one capacitor on each driven plate, so only the output
* common mode moves charge, and the noise sampled on qp and qn reaches both halves alike.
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
tran 20p @STOP@
let vc = (v(outp)+v(outn))/2
meas tran cm_first find vc at=@FIRST@
meas tran cm_last find vc at=@LAST@
let cm_first_mv = 1000*(cm_first-0.6)
let cm_last_mv = 1000*(cm_last-0.6)
print cm_first_mv cm_last_mv
wrdata @WAVE@ v(outp) v(outn) v(phi1)
.endc
.end
