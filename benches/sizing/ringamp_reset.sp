* ringamp sizing: reset operating point, both cores in unity feedback
.lib cornerMOSlv.lib @MOS@
.lib cornerRES.lib @RES@
.lib cornerCAP.lib @CAP@
.temp @TEMP@
.include @NETLIST@

* SUPPLIES
vdd vdd 0 1.2
vcm vcm 0 0.6
vphir phir 0 1.2

* SUMMING NODES HELD AT VCM
vsump sump vcm 0
vsumn sumn vcm 0
xdut sump sumn outp outn phir vdd 0 ringamp

.control
set num_threads=1
op
let out_p = v(outp)
print out_p
let out_n = v(outn)
print out_n
let cm = v(xdut.cm)
print cm
let supply_ua = -1e6*i(vdd)
print supply_ua
let i1_p_ua = 1e6*@n.xdut.xmn1p.nsg13_lv_nmos[ids]
print i1_p_ua
let i1_n_ua = 1e6*@n.xdut.xmn1n.nsg13_lv_nmos[ids]
print i1_n_ua
let i2_p_ua = 1e6*@n.xdut.xmn2p.nsg13_lv_nmos[ids]
print i2_p_ua
let i2_n_ua = 1e6*@n.xdut.xmn2n.nsg13_lv_nmos[ids]
print i2_n_ua
let i3n_p_ua = 1e6*@n.xdut.xmn3p.nsg13_lv_nmos[ids]
print i3n_p_ua
let i3n_n_ua = 1e6*@n.xdut.xmn3n.nsg13_lv_nmos[ids]
print i3n_n_ua
let i3p_p_ua = 1e6*@n.xdut.xmp3p.nsg13_lv_pmos[ids]
print i3p_p_ua
let i3p_n_ua = 1e6*@n.xdut.xmp3n.nsg13_lv_pmos[ids]
print i3p_n_ua
let ros_drop_p = v(xdut.cpp)-v(xdut.cnp)
print ros_drop_p
let ros_drop_n = v(xdut.cpn)-v(xdut.cnn)
print ros_drop_n
let vgs_mn3_p = v(xdut.cnp)
print vgs_mn3_p
let vgs_mn3_n = v(xdut.cnn)
print vgs_mn3_n
let vsg_mp3_p = v(vdd)-v(xdut.cpp)
print vsg_mp3_p
let vsg_mp3_n = v(vdd)-v(xdut.cpn)
print vsg_mp3_n
let vth_mn3_p = @n.xdut.xmn3p.nsg13_lv_nmos[vth]
print vth_mn3_p
let vth_mn3_n = @n.xdut.xmn3n.nsg13_lv_nmos[vth]
print vth_mn3_n
let vth_mp3_p = @n.xdut.xmp3p.nsg13_lv_pmos[vth]
print vth_mp3_p
let vth_mp3_n = @n.xdut.xmp3n.nsg13_lv_pmos[vth]
print vth_mp3_n
let ro3_p_kohm = 1e-3/(@n.xdut.xmn3p.nsg13_lv_nmos[gds]+@n.xdut.xmp3p.nsg13_lv_pmos[gds])
print ro3_p_kohm
* transconductances and output conductances of the p half for the hand gain product;
* at this point the core input and output sit where the loop-gain deck's zero-signal
* rest point puts them
let gm1 = @n.xdut.xmp1p.nsg13_lv_pmos[gm]+@n.xdut.xmn1p.nsg13_lv_nmos[gm]
let gds1 = @n.xdut.xmp1p.nsg13_lv_pmos[gds]+@n.xdut.xmn1p.nsg13_lv_nmos[gds]
let gm2 = @n.xdut.xmp2p.nsg13_lv_pmos[gm]+@n.xdut.xmn2p.nsg13_lv_nmos[gm]
let gds2 = @n.xdut.xmp2p.nsg13_lv_pmos[gds]+@n.xdut.xmn2p.nsg13_lv_nmos[gds]
let gm3 = @n.xdut.xmp3p.nsg13_lv_pmos[gm]+@n.xdut.xmn3p.nsg13_lv_nmos[gm]
let gds3 = @n.xdut.xmp3p.nsg13_lv_pmos[gds]+@n.xdut.xmn3p.nsg13_lv_nmos[gds]
print gm1 gds1 gm2 gds2 gm3 gds3
let ro3_n_kohm = 1e-3/(@n.xdut.xmn3n.nsg13_lv_nmos[gds]+@n.xdut.xmp3n.nsg13_lv_pmos[gds])
print ro3_n_kohm
.endc
.end
