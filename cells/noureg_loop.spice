* noureg_loop: the regulator with its gate net brought out as GATEO and GATEI
.include noureg_core.spice
.include noureg_pass.spice
.include noureg_fbdiv.spice
.include noureg_refdiv.spice
.include noureg_cout.spice

.subckt noureg_loop VIN VSS EN MODE VREF VOUT GATEO GATEI
XCORE VIN VSS EN MODE VREFD VFB GATEO VOUT noureg_core
XPASS VIN GATEI VOUT noureg_pass
XFB VOUT VFB VSS noureg_fbdiv
XREF VREF VREFD VSS noureg_refdiv
XCOUT VOUT VSS noureg_cout

* estimated wire loads: the gate route to the pass array, the output bus
CWGATE GATEI VSS 100f
CWOUT VOUT VSS 200f
CWFB VFB VSS 10f
.ends noureg_loop
