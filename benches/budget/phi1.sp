* noise budget: static phi1 configuration of the first integrator, both halves
* Cs, 31 Cu and the wiring and switch parasitic Cp hang from each summing node to
* AC ground, Ci closes the loop to the output, and the second integrator's
* sampling capacitor loads the output. The reset switch is off. The operating
* point is held by DC-only inductors: core output to core input, as in reset,
* and summing node to vcm, where the phi2e switch leaves it. At 1 kHz each reads
* 6 TOhm against 32 MOhm of 5 pF, so they are open over the integrated band.
* The ring amplifier is the probed copy of the cell, with zero-volt sources in
* series with C_C (core side) and with the reset switch. The correction branch's
* driven plates sit on the outputs, as in phi1. A DC current drawn from each
* output holds stage 3 where it conducts on the final approach of a step; at
* zero it gives the static rest point.
.lib cornerMOSlv.lib @MOS@
.lib cornerRES.lib @RES@
.lib cornerCAP.lib @CAP@
.temp @TEMP@
.include @NETLIST@

vdd vdd 0 1.2
vcm vcm 0 0.6
vphir phir 0 0
xdut sump sumn outp outn phir vdd 0 ap an ccp ccn rsp rsn ringamp_probed
vccp ccp ap dc 0 ac 0
vccn ccn an dc 0 ac 0
vrsp rsp ap dc 0
vrsn rsn an dc 0

* DC-ONLY ELEMENTS
lhp outp ap 1e9
lhn outn an 1e9
lsp sump vcm 1e9
lsn sumn vcm 1e9

* INPUT SIDE: CS BOTTOM PLATES FROM VCM, DAC1 BOTTOM PLATES ON THE REFERENCES
vinp bsp vcm dc 0 ac 0
vinn bsn vcm dc 0 ac 0
xcsp bsp sump cap_cmim w=@CS_W@u l=@CS_W@u
xcsn bsn sumn cap_cmim w=@CS_W@u l=@CS_W@u
xcup vcm sump cap_cmim w=@CU_W@u l=@CU_W@u m=31
xcun vcm sumn cap_cmim w=@CU_W@u l=@CU_W@u m=31
cpp sump 0 @CP@
cpn sumn 0 @CP@
iqp 0 sump dc 0 ac 0
iqn 0 sumn dc 0 ac 0

* COMMON-MODE CHARGE CORRECTION
xcqpp outp sump cap_cmim w=@CQ_W@u l=@CQ_L@u
xcqpn outn sump cap_cmim w=@CQ_W@u l=@CQ_L@u
xcqnp outp sumn cap_cmim w=@CQ_W@u l=@CQ_L@u
xcqnn outn sumn cap_cmim w=@CQ_W@u l=@CQ_L@u

* INTEGRATING CAPACITORS AND LOAD
xcip sump outp cap_cmim w=@CI_W@u l=@CI_W@u
xcin sumn outn cap_cmim w=@CI_W@u l=@CI_W@u
clp outp 0 @LOAD@
cln outn 0 @LOAD@
ihp outp 0 dc @HOLD_P@
ihn outn 0 dc @HOLD_N@

* DIFFERENTIAL CI VOLTAGE AT THE CAPACITORS' INNER NODES
eci1 ci1 0 outp xcip.1 1
eci ci ci1 xcin.1 outn 1

.control
set num_threads=1
set filetype=ascii
alter vinp ac=0.5
alter vinn ac=-0.5
noise v(ci) vinp dec 20 1k 100G 1
setplot noise1
write @RAW@
* the same noise referred to the differential core input, for the trnoise source
alter vinp ac=0
alter vinn ac=0
alter vccp ac=0.5
alter vccn ac=-0.5
noise v(ci) vccp dec 20 @CORE_FROM@ @CORE_TO@
setplot noise3
let core_power = inoise_spectrum*inoise_spectrum
let core_density_v2hz = mean(core_power)
print core_density_v2hz
alter vccp ac=0
alter vccn ac=0
alter vinp ac=0.5
alter vinn ac=-0.5
op
let out_p = v(outp)
let out_n = v(outn)
let hold_p_mv = 1000*(v(outp)-v(ap))
let hold_n_mv = 1000*(v(outn)-v(an))
let sum_p = v(sump)
let sum_n = v(sumn)
let i1_p_ua = 1e6*@n.xdut.xmn1p.nsg13_lv_nmos[ids]
let i1_n_ua = 1e6*@n.xdut.xmn1n.nsg13_lv_nmos[ids]
let supply_ua = -1e6*i(vdd)
let i3_p_ua = 1e6*(@n.xdut.xmp3p.nsg13_lv_pmos[ids]-@n.xdut.xmn3p.nsg13_lv_nmos[ids])
let i3_n_ua = 1e6*(@n.xdut.xmp3n.nsg13_lv_pmos[ids]-@n.xdut.xmn3n.nsg13_lv_nmos[ids])
let gm1_p = @n.xdut.xmp1p.nsg13_lv_pmos[gm]+@n.xdut.xmn1p.nsg13_lv_nmos[gm]
let gm1_n = @n.xdut.xmp1n.nsg13_lv_pmos[gm]+@n.xdut.xmn1n.nsg13_lv_nmos[gm]
print out_p out_n hold_p_mv hold_n_mv sum_p sum_n i1_p_ua i1_n_ua supply_ua i3_p_ua i3_n_ua gm1_p gm1_n
ac lin 1 @FREF@ @FREF@
let h_in = mag(v(ci))
let probe_in = mag(v(bsp)-v(bsn))
print h_in probe_in
alter vinp ac=0
alter vinn ac=0
alter vccp ac=0.5
alter vccn ac=-0.5
ac lin 1 @FREF@ @FREF@
let h_cc = mag(v(ci))
let probe_cc = mag(v(ccp)-v(ap)-v(ccn)+v(an))
print h_cc probe_cc
* each half's transfer over frequency, for the hand figure of the amplifier line
alter vccp ac=1
alter vccn ac=0
ac dec 20 @FREF@ 10G
wrdata @CORE_AC@_p.txt mag(v(ci))
alter vccp ac=0
alter vccn ac=1
ac dec 20 @FREF@ 10G
wrdata @CORE_AC@_n.txt mag(v(ci))
alter vccp ac=0
alter vccn ac=0
alter iqp ac=0.5
alter iqn ac=-0.5
ac lin 1 @FREF@ @FREF@
let h_q = mag(v(ci))*2*pi*@FREF@
print h_q
.endc
.end
