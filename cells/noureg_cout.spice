* noureg_cout: output capacitor, 100 pF of MIM
.subckt noureg_cout VOUT VSS
* 55 units of 30 x 30 um at about 1.82 pF each
XC1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC6 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC7 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC8 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC9 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC10 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC11 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC12 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC13 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC14 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC15 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC16 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC17 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC18 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC19 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC20 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC21 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC22 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC23 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC24 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC25 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC26 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC27 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC28 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC29 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC30 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC31 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC32 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC33 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC34 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC35 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC36 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC37 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC38 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC39 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC40 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC41 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC42 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC43 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC44 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC45 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC46 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC47 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC48 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC49 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC50 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC51 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC52 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC53 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC54 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC55 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends noureg_cout
