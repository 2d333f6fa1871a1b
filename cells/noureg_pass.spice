* noureg_pass: PMOS pass device
.subckt noureg_pass VIN GATE VOUT
* 12 units of 125/0.5, 25 fingers of 5 um; one more unit is the stage 2 diode (K = 12)
* 15 mA at VIN 2.2 V, ss, -40 C needs about 1500 um at |Vgs| 1.9 V
XU1 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=125 l=0.5 nf=25 ad=39 as=39 pd=26 ps=26
XU2 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=125 l=0.5 nf=25 ad=39 as=39 pd=26 ps=26
XU3 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=125 l=0.5 nf=25 ad=39 as=39 pd=26 ps=26
XU4 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=125 l=0.5 nf=25 ad=39 as=39 pd=26 ps=26
XU5 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=125 l=0.5 nf=25 ad=39 as=39 pd=26 ps=26
XU6 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=125 l=0.5 nf=25 ad=39 as=39 pd=26 ps=26
XU7 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=125 l=0.5 nf=25 ad=39 as=39 pd=26 ps=26
XU8 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=125 l=0.5 nf=25 ad=39 as=39 pd=26 ps=26
XU9 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=125 l=0.5 nf=25 ad=39 as=39 pd=26 ps=26
XU10 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=125 l=0.5 nf=25 ad=39 as=39 pd=26 ps=26
XU11 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=125 l=0.5 nf=25 ad=39 as=39 pd=26 ps=26
XU12 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=125 l=0.5 nf=25 ad=39 as=39 pd=26 ps=26
.ends noureg_pass
