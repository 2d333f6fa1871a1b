* noureg_fbdiv: output divider, 0.500
.subckt noureg_fbdiv VOUT VFB VSS
* upper half, 12 units of 0.69 x 100 um (47.7 kOhm, 69 um2 for matching)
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

* Cff pair, top plates on VFB
* The lower one is 112 fF smaller than the upper one (0.87 against 0.98 pF). The difference
* stands in for what loads the tap: the input pair's gate (20 fF), the wire (10 fF) and the
* substrate capacitance of both poly halves, which acts like about 80 fF up to 20 MHz.
XCU VFB VOUT sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCL VFB VSS sky130_fd_pr__cap_mim_m3_1 w=20.7 l=20.7
.ends noureg_fbdiv
