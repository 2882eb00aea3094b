* noise budget: reset configuration of the ring amplifier, both halves
* xdut: reset on, the summing nodes held at vcm by the phi2e switches, whose own
* noise is the summing-node line. The noise across C_C, read at the capacitor's
* inner node, is the sample that the reset leaves on C_C.
* xrel: the summing node as the phi2e switch releases it, with the reset already
* open. An AC current into each summing node gives the capacitance that the
* release samples: Cp, the correction branch, whose driven plates phi2 still holds
* at vcm, the off switch, and C_C in series with the core input.
* A DC-only inductor from core output to core input holds its operating point.
.lib cornerMOSlv.lib @MOS@
.lib cornerRES.lib @RES@
.lib cornerCAP.lib @CAP@
.temp @TEMP@
.include @NETLIST@

vdd vdd 0 1.2
vcm vcm 0 dc 0.6 ac 1
vphir phir 0 1.2
vzero zero 0 0

* RESET CONFIGURATION
xdut sump sumn outp outn phir vdd 0 ap an ccp ccn rsp rsn ringamp_probed
vccp ccp ap 0
vccn ccn an 0
vrsp rsp ap 0
vrsn rsn an 0
vsump sump vcm 0
vsumn sumn vcm 0
ecc1 cc1 0 xdut.xccp.1 sump 1
ecc cc cc1 sumn xdut.xccn.1 1

* RELEASE CONFIGURATION
xrel relp reln relop relon zero vdd 0 rap ran rccp rccn rrsp rrsn ringamp_probed
vrccp rccp rap 0
vrccn rccn ran 0
vrrsp rrsp rap 0
vrrsn rrsn ran 0
lrp relop rap 1e9
lrn relon ran 1e9
crp relp 0 @CP@
crn reln 0 @CP@
xcqrp vcm relp cap_cmim w=@CQ_W@u l=@CQ_L@u m=2
xcqrn vcm reln cap_cmim w=@CQ_W@u l=@CQ_L@u m=2
xswp vcm zero relp 0 sg13_lv_nmos w=@SUM_W@u l=0.13u ng=@SUM_NG@
xswn vcm zero reln 0 sg13_lv_nmos w=@SUM_W@u l=0.13u ng=@SUM_NG@
irp 0 relp dc 0 ac 0

.control
set num_threads=1
set filetype=ascii
noise v(cc) vcm dec 20 1k 100G 1
setplot noise1
write reset_noise.raw
op
let rest_p = v(outp)
let rest_n = v(outn)
let hold_p_mv = 1000*(v(outp)-v(ap))
let hold_n_mv = 1000*(v(outn)-v(an))
let release_hold_p_mv = 1000*(v(relop)-v(rap))
let i1_p_ua = 1e6*@n.xdut.xmn1p.nsg13_lv_nmos[ids]
let i1_n_ua = 1e6*@n.xdut.xmn1n.nsg13_lv_nmos[ids]
print rest_p rest_n hold_p_mv hold_n_mv release_hold_p_mv i1_p_ua i1_n_ua
alter vcm ac=0
alter irp ac=1
ac lin 1 @FRELEASE@ @FRELEASE@
let c_release = imag(1/v(relp))/(2*pi*@FRELEASE@)
print c_release
.endc
.end
