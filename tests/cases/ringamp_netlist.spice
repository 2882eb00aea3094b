** a trimmed ring-amplifier netlist in the form xschem writes, for the probe tests
.subckt ringamp inp inn outp outn phir vdd vss
*.PININFO inp:I inn:I phir:I outp:O outn:O vdd:B vss:B
XCCP ap inp cap_cmim w=58u l=58u m=1
XMRP outp phir ap vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP1P bp ap vdd vdd sg13_lv_pmos w=13.5u l=0.25u ng=3 m=1
XMN1P bp ap vss vss sg13_lv_nmos w=3.4u l=0.25u ng=1 m=1
XCCN an inn cap_cmim w=58u l=58u m=1
XMRN outn phir an vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP1N bn an vdd vdd sg13_lv_pmos w=13.5u l=0.25u ng=3 m=1
XMN1N bn an vss vss sg13_lv_nmos w=3.4u l=0.25u ng=1 m=1
.ends
