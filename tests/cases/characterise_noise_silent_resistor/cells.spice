* noureg_core, extracted
.subckt noureg_core VIN VSS EN MODE VREFD VFB GATE VOUT
X1 f1 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2
X2 xamp_sinkf modes VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
X3 VSS vbn f1 VSS sky130_fd_pr__nfet_01v8 w=10 l=2
.ends
