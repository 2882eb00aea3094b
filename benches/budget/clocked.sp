* noise budget, second simulation in clocked operation: the cycles of the clocked
* sizing bench's step table with the budget's trrandom sources, at one point and one seed
* The clocks and the Cs bottom plates are the pwl of dufringsizer/clocked.py. Ci is
* open at its output side outside phi1 and keeps its charge from cycle to cycle, so
* each cycle's noise is read as the change of Ci over its phi1 against the silent
* run. The switch sources step 1.35 ns after each 10 ns mark: after the summing
* nodes are released and before phi1 rises, and after Ci has opened and before the
* summing nodes are held again. Switches outside the cell are ideal bench elements.
.lib cornerMOSlv.lib @MOS@
.lib cornerRES.lib @RES@
.lib cornerCAP.lib @CAP@
.temp @TEMP@
.include @NETLIST@
.include @SOURCES@
.options reltol=1e-4 method=gear

vdd vdd 0 1.2
vcm vcm 0 0.6
vphir phir 0 pwl(@PHIR@)
vphi2e phi2e 0 pwl(@PHI2E@)
vphi2 phi2 0 pwl(@PHI2@)
vphi1 phi1 0 pwl(@PHI1@)
vpre pre 0 pwl(0 1.2 0.8n 1.2 0.9n 0)
vstartp startp vcm @START_P@
vstartn startn vcm @START_N@

xdut sump sumn outp outn phir vdd 0 ap an ccp ccn rsp rsn ringamp_probed
vrsp rsp ap 0
vrsn rsn an 0

* CS BOTTOM PLATES
vbsp bsp 0 pwl(@VIN_P@)
vbsn bsn 0 pwl(@VIN_N@)
xcsp csbp sump cap_cmim w=@CS_W@u l=@CS_W@u
xcsn csbn sumn cap_cmim w=@CS_W@u l=@CS_W@u

* DAC1 BOTTOM PLATES AT VCM IN BOTH PHASES, AND THE PARASITIC
xcup cubp sump cap_cmim w=@CU_W@u l=@CU_W@u m=31
xcun cubn sumn cap_cmim w=@CU_W@u l=@CU_W@u m=31
vbup bup vcm 0
vbun bun vcm 0
cpp sump cpbp @CP@
cpn sumn cpbn @CP@

* INTEGRATING CAPACITORS AND THE LOAD
xcip cip sump cap_cmim w=@CI_W@u l=@CI_W@u
xcin cin sumn cap_cmim w=@CI_W@u l=@CI_W@u
s2p sump vcm phi2e 0 switch
s2n sumn vcm phi2e 0 switch
s1p cip outp phi1 0 switch
s1n cin outn phi1 0 switch
spp cip startp pre 0 switch
spn cin startn pre 0 switch
clp outp 0 @LOAD@
cln outn 0 @LOAD@

* COMMON-MODE CHARGE CORRECTION
xcqpp qp sump cap_cmim w=@CQ_W@u l=@CQ_L@u
xcqpn qn sump cap_cmim w=@CQ_W@u l=@CQ_L@u
xcqnp qp sumn cap_cmim w=@CQ_W@u l=@CQ_L@u
xcqnn qn sumn cap_cmim w=@CQ_W@u l=@CQ_L@u
sqp qp outp phi1 0 switch
sqn qn outn phi1 0 switch
sqpv qp vcm phi2 0 switch
sqnv qn vcm phi2 0 switch
.model switch sw vt=0.6 vh=0.1 ron=1 roff=1e13

.control
set num_threads=1
* wrdata prints times to numdgt digits; the default of 7 prints two close steps as one time
set numdgt=12
setseed @SEED@
tran 10p @STOP@
let ci = v(cip)-v(sump)-v(cin)+v(sumn)
meas tran ci_last find ci at=@LAST_END@
wrdata @WAVE@ v(cip) v(sump) v(cin) v(sumn) v(phi1)
.endc
.end
