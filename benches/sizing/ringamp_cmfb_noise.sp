* ringamp sizing: noise of the resistive common-mode feedback into the summing nodes
* Every node of the cell rests at 0 V, supply included, so no junction is forward
* biased, no device conducts, and of the cell only R_S and R_F make noise. Each output
* is held by a source, as the amplifier holds it in phi1, and each summing node is a
* virtual ground through a 0 V source. Their currents make the differential current
* into the summing nodes, v(d) in A.
.lib cornerMOSlv.lib @MOS@
.lib cornerRES.lib @RES@
.lib cornerCAP.lib @CAP@
.temp @TEMP@
.include @NETLIST@

vdd vdd 0 0
vphir phir 0 0
vop outp 0 dc 0 ac 1
von outn 0 dc 0
vsp sump 0 0
vsn sumn 0 0
xdut sump sumn outp outn phir vdd 0 ringamp
hdp dp 0 vsp 1
hd d dp vsn -1

.control
set num_threads=1
* resistances from a 0.1 V common-mode step on both outputs; node cm feeds only
* R_F, so R_S carries the summing-node currents
alter vop dc=0.1
alter von dc=0.1
op
let r_f_ohm = v(xdut.cm)/i(vsp)
let r_s_ohm = 2*(v(outp)-v(xdut.cm))/(i(vsp)+i(vsn))
print r_f_ohm r_s_ohm
alter vop dc=0
alter von dc=0
* dec 10 from 1 kHz puts 10 kHz at index 10 and 1 MHz at index 30
noise v(d) vop dec 10 1k 10G 1
setplot noise1
let density = onoise_spectrum*onoise_spectrum
let density_10k_a2hz = density[10]
let density_1meg_a2hz = density[30]
print density_10k_a2hz density_1meg_a2hz
wrdata cmfb_noise.txt density
.endc
.end
