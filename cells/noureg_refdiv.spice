* noureg_refdiv: reference divider, 0.480, with soft start
.subckt noureg_refdiv VREF VREFD VSS
* 13 units over 12, the feedback divider's unit, so both ratios track
XRU1 VREF U1 VSS sky130_fd_pr__res_high_po w=0.69 l=100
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
XRU12 U11 U12 VSS sky130_fd_pr__res_high_po w=0.69 l=100
XRU13 U12 VREFD VSS sky130_fd_pr__res_high_po w=0.69 l=100

XRL1 VREFD L1 VSS sky130_fd_pr__res_high_po w=0.69 l=100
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

* Css, 16 units of 25 x 25 um (1.26 pF each)
* 20 pF against the 297 kOhm Thevenin source gives 6 us at tt (4.7 to 7.5 us over corners).
XCSS1 VREFD VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCSS2 VREFD VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCSS3 VREFD VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCSS4 VREFD VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCSS5 VREFD VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCSS6 VREFD VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCSS7 VREFD VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCSS8 VREFD VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCSS9 VREFD VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCSS10 VREFD VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCSS11 VREFD VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCSS12 VREFD VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCSS13 VREFD VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCSS14 VREFD VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCSS15 VREFD VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCSS16 VREFD VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends noureg_refdiv
