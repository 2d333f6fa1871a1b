* noureg_fbdiv: output divider, 0.500
.subckt noureg_fbdiv VOUT VFB VSS
* upper half, 12 units of about 50 kOhm (0.69 x 100 um, inside the 15 to 70 um2 matching range)
XRU1 VOUT U1 VSS sky130_fd_pr__res_high_po w=0.69 l=100
XRU2 U1 U2 VSS sky130_fd_pr__res_high_po w=0.69 l=100
XRU3 U2 U3 VSS sky130_fd_pr__res_high_po w=0.69 l=100
XRU4 U3 U4 VSS sky130_fd_pr__res_high_po w=0.69 l=100
XRU5 U4 U5 VSS sky130_fd_pr__res_high_po w=0.69 l=100
XRU6 U5 U6 VSS sky130_fd_pr__res_high_po w=0.69 l=100
XRU7 U6 U7 VSS sky130_fd_pr__res_high_po w=0.69 l=100
XRU8 U7 U8 VSS sky130_fd_pr__res_high_po w=0.69 l=100
XRU9 U8 U9 VSS sky130_fd_pr__res_high_po w=0.69 l=100
XRU10 U9 U10 VSS sky130_fd_pr__res_high_po w=0.69 l=100
XRU11 U10 U11 VSS sky130_fd_pr__res_high_po w=0.69 l=100
XRU12 U11 VFB VSS sky130_fd_pr__res_high_po w=0.69 l=100

* lower half, same unit
XRL1 VFB L1 VSS sky130_fd_pr__res_high_po w=0.69 l=100
XRL2 L1 L2 VSS sky130_fd_pr__res_high_po w=0.69 l=100
XRL3 L2 L3 VSS sky130_fd_pr__res_high_po w=0.69 l=100
XRL4 L3 L4 VSS sky130_fd_pr__res_high_po w=0.69 l=100
XRL5 L4 L5 VSS sky130_fd_pr__res_high_po w=0.69 l=100
XRL6 L5 L6 VSS sky130_fd_pr__res_high_po w=0.69 l=100
XRL7 L6 L7 VSS sky130_fd_pr__res_high_po w=0.69 l=100
XRL8 L7 L8 VSS sky130_fd_pr__res_high_po w=0.69 l=100
XRL9 L8 L9 VSS sky130_fd_pr__res_high_po w=0.69 l=100
XRL10 L9 L10 VSS sky130_fd_pr__res_high_po w=0.69 l=100
XRL11 L10 L11 VSS sky130_fd_pr__res_high_po w=0.69 l=100
XRL12 L11 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=100

* Cff across each half keeps the tap flat against the poly's capacitance to substrate
XCU VOUT VFB sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCL VFB VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends noureg_fbdiv
