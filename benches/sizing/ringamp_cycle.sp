* ringamp sizing: three reset and amplify cycles at 50 MS/s, supply current
.lib cornerMOSlv.lib @MOS@
.lib cornerRES.lib @RES@
.lib cornerCAP.lib @CAP@
.temp @TEMP@
.include @NETLIST@
.options reltol=1e-4 method=gear

* SUPPLIES AND CLOCKS
* Period 20 ns. Reset is high for 9.4 ns and phi1 for 9.6 ns, with 0.1 ns edges and
* 0.1 ns gaps between phi1, the summing-node switches and the reset switch. phi2 holds
* the driven plates of the correction branch at vcm; it falls after phi2e and rises
* after phi1 has fallen.
vdd vdd 0 1.2
vcm vcm 0 0.6
vphir phir 0 pulse(1.2 0 1.0n 0.1n 0.1n 10.5n 20n)
vphi2e phi2e 0 pulse(1.2 0 1.2n 0.1n 0.1n 10.1n 20n)
vphi2 phi2 0 pulse(1.2 0 1.3n 0.1n 0.1n 9.9n 20n)
vphi1 phi1 0 pulse(0 1.2 1.5n 0.1n 0.1n 9.6n 20n)

* INPUT SIDE OF CS
* The step of the step bench in every phi1, so each amplify phase moves the outputs
* from the reset level by half the differential step each.
vinp inp 0 pulse(0.6 @VIN_P@ 1.5n 0.1n 0.1n 10.3n 20n)
vinn inn 0 pulse(0.6 @VIN_N@ 1.5n 0.1n 0.1n 10.3n 20n)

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
tran 10p 62n
meas tran supply_avg avg i(vdd) from=41.0n to=61.0n
meas tran supply_peak min i(vdd) from=41.0n to=61.0n
meas tran vd_cycle3 find v(outp) at=50.5n
let cycle_supply_ua = -1e6*supply_avg
let peak_supply_ua = -1e6*supply_peak
print cycle_supply_ua peak_supply_ua
wrdata cycle.txt i(vdd) v(phi1)
.endc
.end
