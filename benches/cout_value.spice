cout_value: output capacitance
.include ../cells/noureg_cout.spice

* regulated output with AC on top
VSOURCE drive 0 1.2 ac 1
RSOURCE drive vout 1k
XDUT vout 0 noureg_cout

.control
set num_threads=1
ac lin 1 1meg 1meg
let cout_pf = 1e12*imag(-i(vsource)/v(vout))/(2*pi*1meg)
print cout_pf
.endc
