* noise budget, prediction check: kT/C of the differential sampling networks
* phi2: each half samples its input on Cs through an nMOS input switch, with the
* top plate on vcm through the nMOS summing-node switch. phi1: the bottom plate
* goes to vcm through an nMOS switch while the top plate sits on a virtual ground
* (an ideal bench source). The noise is read across each Cs at its inner node.
.lib cornerMOSlv.lib @MOS@
.lib cornerRES.lib @RES@
.lib cornerCAP.lib @CAP@
.temp @TEMP@

vdd vdd 0 1.2
vss vss 0 0
vin in 0 dc 0.6 ac 1
vcm vcm 0 0.6

* PHI2 SAMPLING NETWORK, BOTH HALVES
xinp in vdd bp vss sg13_lv_nmos w=@IN_N_W@u l=0.13u ng=@IN_N_NG@
xcsp tp bp cap_cmim w=@CS_W@u l=@CS_W@u
xsump tp vdd vcm vss sg13_lv_nmos w=@SUM_W@u l=0.13u ng=@SUM_NG@
xinn in vdd bn vss sg13_lv_nmos w=@IN_N_W@u l=0.13u ng=@IN_N_NG@
xcsn tn bn cap_cmim w=@CS_W@u l=@CS_W@u
xsumn tn vdd vcm vss sg13_lv_nmos w=@SUM_W@u l=0.13u ng=@SUM_NG@
e2a d2a 0 xcsp.1 bp 1
e2 d2 d2a bn xcsn.1 1

* PHI1 TRANSFER NETWORK, BOTH HALVES
xvcmp in vdd qp vss sg13_lv_nmos w=@VCM_N_W@u l=0.13u ng=@VCM_N_NG@
xcqp gp qp cap_cmim w=@CS_W@u l=@CS_W@u
vgp gp vcm 0
xvcmn in vdd qn vss sg13_lv_nmos w=@VCM_N_W@u l=0.13u ng=@VCM_N_NG@
xcqn gn qn cap_cmim w=@CS_W@u l=@CS_W@u
vgn gn vcm 0
e1a d1a 0 xcqp.1 qp 1
e1 d1 d1a qn xcqn.1 1

* CS VALUE
ics 0 k dc 0 ac 1
xk k 0 cap_cmim w=@CS_W@u l=@CS_W@u
rk k 0 1e12

.control
set num_threads=1
noise v(d2) vin dec 20 1k 1000G
let v2_phi2 = onoise_total^2
print v2_phi2
noise v(d1) vin dec 20 1k 1000G
let v2_phi1 = onoise_total^2
print v2_phi1
ac lin 1 1meg 1meg
let c_cs = imag(1/v(k))/(2*pi*1e6)
print c_cs
.endc
.end
