* one cap_cmim of the kit driven by an AC current, its value read from the admittance
.lib cornerCAP.lib @CAP@

iac 0 top dc 0 ac 1
xc top 0 cap_cmim w=@W@u l=@L@u
* 1 TOhm gives the plate a DC path and adds only a real part
rdc top 0 1e12

.control
set num_threads=1
op
ac lin 1 1meg 1meg
let c_cmim = imag(1/v(top))/(2*pi*1e6)
print c_cmim
.endc
.end
