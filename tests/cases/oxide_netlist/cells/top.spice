* top: the amplifier, its bias and a divider
.subckt top VDD VSS INP OUT
XAMP VDD VSS INP FB OUT BN BP amp
XBIAS BN VSS bias
R1 OUT FB 1k
R2 FB VSS 1k
.ends top

.subckt bias BN VSS
XD BN BN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVAR BN VSS sky130_fd_pr__cap_var_lvt w=1 l=1
.ends bias
