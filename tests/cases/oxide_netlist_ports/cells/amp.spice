* amp: thin pair and sinks under a thick tail and cascode
.subckt amp VDD VSS INP INN OUT BN
XTAIL TAIL BP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPAIR1 F1 INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ thin pair
XPAIR2 F2 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINK1 F1 BN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINK2 F2 BN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCAS OUT BN F2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends amp
