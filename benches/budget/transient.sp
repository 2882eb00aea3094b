* noise budget, second simulation: one reset and one amplify phase with the
* budget's trrandom sources, at one point and one seed
* ngspice makes no device noise in .tran, so the include file stands for it:
* a source in series with each Cs, DAC1 and Cp bottom plate that takes a new
* value every half period, 0.2 ns after each 10 ns mark, and a white source at
* each core input. The reset and the phi2e switches open at 10 ns, so the
* switch sources hold one value through that opening and the next through phi1,
* and Ci's output side opens at 20 ns. Every edge of the clocks lies on a 50 ps
* grid, which the core source's steps avoid (see dufringsizer.budget.trnoise).
* A 0.15 V step on each Cs bottom plate makes the amplifier slew and settle as
* in the step bench. Switches outside the cell are ideal bench elements. The
* correction branch's driven plates take the outputs in phi1 and vcm on phi2,
* which falls 0.1 ns after phi2e and rises after phi1 has fallen.
.lib cornerMOSlv.lib @MOS@
.lib cornerRES.lib @RES@
.lib cornerCAP.lib @CAP@
.temp @TEMP@
.include @NETLIST@
.include @SOURCES@
.options reltol=1e-4 method=gear

vdd vdd 0 1.2
vcm vcm 0 0.6
vphir phir 0 pwl(0 1.2 9.9n 1.2 10.0n 0)
vphi2e phi2e 0 pwl(0 1.2 10.0n 1.2 10.1n 0)
vphi2 phi2 0 pwl(0 1.2 10.1n 1.2 10.15n 0 20.1n 0 20.15n 1.2)
vphi1 phi1 0 pwl(0 0 10.3n 0 10.4n 1.2 19.95n 1.2 20.05n 0)

xdut sump sumn outp outn phir vdd 0 ap an ccp ccn rsp rsn ringamp_probed
vrsp rsp ap 0
vrsn rsn an 0

* CS BOTTOM PLATES: A 0.15 V STEP EACH, IN PHI1
vbsp bsp 0 pwl(0 0.75 10.3n 0.75 10.4n 0.6)
vbsn bsn 0 pwl(0 0.45 10.3n 0.45 10.4n 0.6)
xcsp csbp sump cap_cmim w=@CS_W@u l=@CS_W@u
xcsn csbn sumn cap_cmim w=@CS_W@u l=@CS_W@u

* DAC1 BOTTOM PLATES AT VCM IN BOTH PHASES, AND THE PARASITIC
xcup cubp sump cap_cmim w=@CU_W@u l=@CU_W@u m=31
xcun cubn sumn cap_cmim w=@CU_W@u l=@CU_W@u m=31
vbup bup vcm 0
vbun bun vcm 0
cpp sump cpbp @CP@
cpn sumn cpbn @CP@

* INTEGRATING CAPACITORS, RESET IN PHI2, AND THE LOAD
xcip cip sump cap_cmim w=@CI_W@u l=@CI_W@u
xcin cin sumn cap_cmim w=@CI_W@u l=@CI_W@u
s2p sump vcm phi2e 0 switch
s2n sumn vcm phi2e 0 switch
s1p cip outp phi1 0 switch
s1n cin outn phi1 0 switch
shp cip vcm phir 0 switch
shn cin vcm phir 0 switch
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
save all @n.xdut.xmp3p.nsg13_lv_pmos[ids] @n.xdut.xmn3p.nsg13_lv_nmos[ids] @n.xdut.xmp3n.nsg13_lv_pmos[ids] @n.xdut.xmn3n.nsg13_lv_nmos[ids]
tran 10p 20.5n
let vcip = v(cip)-v(sump)
let vcin = v(cin)-v(sumn)
let vsum = v(sump)-v(sumn)
meas tran ci_p find vcip at=19.9n
meas tran ci_n find vcin at=19.9n
meas tran sum_d find vsum at=19.9n
let ci_d = ci_p-ci_n
* meas has printed sum_d, and each figure must appear once in the log
print ci_d
let i3p = @n.xdut.xmp3p.nsg13_lv_pmos[ids]-@n.xdut.xmn3p.nsg13_lv_nmos[ids]
let i3n = @n.xdut.xmp3n.nsg13_lv_pmos[ids]-@n.xdut.xmn3n.nsg13_lv_nmos[ids]
wrdata @WAVE@ v(outp) v(outn) i3p i3n v(phi1)
.endc
.end
