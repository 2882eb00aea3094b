* noise budget check: release capacitance of the summing node by a charge step and by hand
.lib cornerMOSlv.lib @MOS@
.lib cornerRES.lib @RES@
.lib cornerCAP.lib @CAP@
.temp @TEMP@
.include @NETLIST@
.options reltol=1e-5 vntol=1e-10 abstol=1e-15

vdd vdd 0 1.2
vcm vcm 0 0.6
vzero zero 0 0

* RELEASE CONFIGURATION
* The xrel copy of benches/budget/reset.sp with one change: a 1 Gohm resistor in place
* of each 1e9 H inductor. A transient cannot integrate that inductor; the core leaves its
* operating point at the first time step and the output runs to a rail. The resistor
* holds the output within 11 mV of the core input and is open over these few ns.
xrel relp reln relop relon zero vdd 0 rap ran rccp rccn rrsp rrsn ringamp_probed
vrccp rccp rap 0
vrccn rccn ran 0
vrrsp rrsp rap 0
vrrsn rrsn ran 0
rhp relop rap 1e9
rhn relon ran 1e9
crp relp 0 @CP@
crn reln 0 @CP@
xcqrp vcm relp cap_cmim w=@CQ_W@u l=@CQ_L@u
xcqrp2 vcm relp cap_cmim w=@CQ_W@u l=@CQ_L@u
xcqrn vcm reln cap_cmim w=@CQ_W@u l=@CQ_L@u
xcqrn2 vcm reln cap_cmim w=@CQ_W@u l=@CQ_L@u
xswp vcm zero relp 0 sg13_lv_nmos w=@SUM_W@u l=0.13u ng=@SUM_NG@
xswn vcm zero reln 0 sg13_lv_nmos w=@SUM_W@u l=0.13u ng=@SUM_NG@

* CHARGE STEP
* @QINJ@ C in a trapezoid 40 ps wide at half height, centred 25 ps after @START@ s.
* Keep the charge this small: the core is open, and the 35 uV it leaves on relp is
* already 2.5 mV at the core output by the read-out.
.param edge=10p flat=30p
irp 0 relp dc 0 pulse(0 {@QINJ@/(edge+flat)} @START@ {edge} {edge} {flat} 1)

.control
set num_threads=1
op

* HAND FIGURE
* The stage 1 gain is gm/gds at DC, a little above its value at 50 MHz, and the R_F
* path to cm is left out.
let gain1 = (@n.xrel.xmn1p.nsg13_lv_nmos[gm] + @n.xrel.xmp1p.nsg13_lv_pmos[gm]) / (@n.xrel.xmn1p.nsg13_lv_nmos[gds] + @n.xrel.xmp1p.nsg13_lv_pmos[gds])
let c_gates = @n.xrel.xmn1p.nsg13_lv_nmos[cgg] + @n.xrel.xmn1p.nsg13_lv_nmos[cgsol] + @n.xrel.xmp1p.nsg13_lv_pmos[cgg] + @n.xrel.xmp1p.nsg13_lv_pmos[cgsol]
let c_miller = (@n.xrel.xmn1p.nsg13_lv_nmos[cgdol] + @n.xrel.xmn1p.nsg13_lv_nmos[cgd] + @n.xrel.xmp1p.nsg13_lv_pmos[cgdol] + @n.xrel.xmp1p.nsg13_lv_pmos[cgd]) * (1 + gain1)
let c_reset_switch = @n.xrel.xmrp.nsg13_lv_nmos[cgsol] + @n.xrel.xmrp.nsg13_lv_nmos[cjs]
let c_core = c_gates + c_miller + c_reset_switch
let c_cc = @c.xrel.xccp.c1[capacitance]
let c_sum_switch = @n.xswp.nsg13_lv_nmos[cgdol] + @n.xswp.nsg13_lv_nmos[cjd]
let c_correction = @c.xcqrp.c1[capacitance] + @c.xcqrp2.c1[capacitance]
let c_hand = @CP@ + c_correction + c_sum_switch + c_cc * c_core / (c_cc + c_core)
print gain1 c_core c_cc c_sum_switch c_correction c_hand

* STEP AND READ-OUT
* Read 1/(2 pi f) after the centre of the charge, f being the .ac frequency of the reset deck.
tran 1p 4n 0 5p
let t_read = @START@ + 25e-12 + 1/(2*pi*@FRELEASE@)
meas tran v_before find v(relp) at=@START@
meas tran v_after find v(relp) at=$&t_read
let c_step = @QINJ@ / (v_after - v_before)
print c_step
.endc
.end
