* noise budget: excess noise of each switch network over kT/C, by .noise
* Each network is a closed switch at its bias in series with its cap_cmim to
* ground. The noise is read at the capacitor's inner node (behind the model's
* 55 mOhm series resistor), so it is the noise of the stored charge. A copy of
* each capacitor with no switch, driven by an AC current, gives its value.
.lib cornerMOSlv.lib @MOS@
.lib cornerRES.lib @RES@
.lib cornerCAP.lib @CAP@
.temp @TEMP@
.options savecurrents=0

vdd vdd 0 1.2
vss vss 0 0

* INPUT TRANSMISSION GATE, AT THREE INPUT LEVELS, WITH CS
vin_lo in_lo 0 dc 0.25 ac 1
xin_lo_n in_lo vdd a_in_lo vss sg13_lv_nmos w=@IN_N_W@u l=0.13u ng=@IN_N_NG@
xin_lo_p in_lo vss a_in_lo vdd sg13_lv_pmos w=@IN_P_W@u l=0.13u ng=@IN_P_NG@
xc_in_lo a_in_lo 0 cap_cmim w=@CS_W@u l=@CS_W@u
vin_mid in_mid 0 dc 0.6 ac 1
xin_mid_n in_mid vdd a_in_mid vss sg13_lv_nmos w=@IN_N_W@u l=0.13u ng=@IN_N_NG@
xin_mid_p in_mid vss a_in_mid vdd sg13_lv_pmos w=@IN_P_W@u l=0.13u ng=@IN_P_NG@
xc_in_mid a_in_mid 0 cap_cmim w=@CS_W@u l=@CS_W@u
vin_hi in_hi 0 dc 0.95 ac 1
xin_hi_n in_hi vdd a_in_hi vss sg13_lv_nmos w=@IN_N_W@u l=0.13u ng=@IN_N_NG@
xin_hi_p in_hi vss a_in_hi vdd sg13_lv_pmos w=@IN_P_W@u l=0.13u ng=@IN_P_NG@
xc_in_hi a_in_hi 0 cap_cmim w=@CS_W@u l=@CS_W@u

* VCM TRANSMISSION GATE, WITH CS
vvcm vcm 0 dc 0.6 ac 1
xvcm_n vcm vdd a_vcm vss sg13_lv_nmos w=@VCM_N_W@u l=0.13u ng=@VCM_N_NG@
xvcm_p vcm vss a_vcm vdd sg13_lv_pmos w=@VCM_P_W@u l=0.13u ng=@VCM_P_NG@
xc_vcm a_vcm 0 cap_cmim w=@CS_W@u l=@CS_W@u

* DAC1 REFERENCE SWITCHES, PMOS TO VREFP AND NMOS TO VREFN, WITH CU
vrefp refp 0 dc 1.2 ac 1
xrefp refp vss a_refp vdd sg13_lv_pmos w=@REFP_W@u l=0.13u ng=@REFP_NG@
xc_refp a_refp 0 cap_cmim w=@CU_W@u l=@CU_W@u
vrefn refn 0 dc 0 ac 1
xrefn refn vdd a_refn vss sg13_lv_nmos w=@REFN_W@u l=0.13u ng=@REFN_NG@
xc_refn a_refn 0 cap_cmim w=@CU_W@u l=@CU_W@u

* SUMMING-NODE SWITCH TO VCM, WITH CS
vsum sum 0 dc 0.6 ac 1
xsum sum vdd a_sum vss sg13_lv_nmos w=@SUM_W@u l=0.13u ng=@SUM_NG@
xc_sum a_sum 0 cap_cmim w=@CS_W@u l=@CS_W@u

* RESET SWITCH OF THE RING AMPLIFIER NEAR THE TRIP POINT, WITH C_C
vrst rst 0 dc 0.55 ac 1
xrst rst vdd a_rst vss sg13_lv_nmos w=@RST_W@u l=@RST_L@u ng=@RST_NG@
xc_rst a_rst 0 cap_cmim w=@CC_W@u l=@CC_L@u

* CAPACITOR VALUES
* 1 TOhm gives each copy a DC path and adds 1e-12 S against 2.5e-5 S of 4 pF at 1 MHz.
ics 0 k_cs dc 0 ac 1
xk_cs k_cs 0 cap_cmim w=@CS_W@u l=@CS_W@u
rk_cs k_cs 0 1e12
icu 0 k_cu dc 0 ac 1
xk_cu k_cu 0 cap_cmim w=@CU_W@u l=@CU_W@u
rk_cu k_cu 0 1e12
icc 0 k_cc dc 0 ac 1
xk_cc k_cc 0 cap_cmim w=@CC_W@u l=@CC_L@u
rk_cc k_cc 0 1e12

.control
set num_threads=1
set filetype=ascii
op
ac lin 1 1meg 1meg
let c_cs = imag(1/v(k_cs))/(2*pi*1e6)
let c_cu = imag(1/v(k_cu))/(2*pi*1e6)
let c_cc = imag(1/v(k_cc))/(2*pi*1e6)
print c_cs c_cu c_cc
noise v(xc_in_lo.1) vin_lo dec 20 1k 1000G
let v2_in_lo = onoise_total^2
print v2_in_lo
noise v(xc_in_mid.1) vin_mid dec 20 1k 1000G
let v2_in_mid = onoise_total^2
print v2_in_mid
noise v(xc_in_hi.1) vin_hi dec 20 1k 1000G
let v2_in_hi = onoise_total^2
print v2_in_hi
noise v(xc_vcm.1) vvcm dec 20 1k 1000G
let v2_vcm = onoise_total^2
print v2_vcm
noise v(xc_refp.1) vrefp dec 20 1k 1000G
let v2_refp = onoise_total^2
print v2_refp
noise v(xc_refn.1) vrefn dec 20 1k 1000G
let v2_refn = onoise_total^2
print v2_refn
noise v(xc_sum.1) vsum dec 20 1k 1000G
let v2_sum = onoise_total^2
print v2_sum
noise v(xc_rst.1) vrst dec 20 1k 1000G
let v2_rst = onoise_total^2
print v2_rst
.endc
.end
