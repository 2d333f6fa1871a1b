* noureg_pass: PMOS pass device
.subckt noureg_pass VIN GATE VOUT
* 12 units, K = 12 against the one-unit stage 2 diode at GATE
* 1500 um gives about 45 mA at GATE 0.3 V, VIN 2.2 V, ss, -40 C (15 mA needed)
* Junctions per unit follow the kit generator's fingers: 26 strips of 5 x 0.29 um, 13 a side,
* inner ones shared. The model has permod = 1, so pd and ps leave out the gate edges.
XU1 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=125 l=0.5 nf=25 ad=18.85 as=18.85 pd=12.54 ps=12.54
XU2 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=125 l=0.5 nf=25 ad=18.85 as=18.85 pd=12.54 ps=12.54
XU3 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=125 l=0.5 nf=25 ad=18.85 as=18.85 pd=12.54 ps=12.54
XU4 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=125 l=0.5 nf=25 ad=18.85 as=18.85 pd=12.54 ps=12.54
XU5 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=125 l=0.5 nf=25 ad=18.85 as=18.85 pd=12.54 ps=12.54
XU6 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=125 l=0.5 nf=25 ad=18.85 as=18.85 pd=12.54 ps=12.54
XU7 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=125 l=0.5 nf=25 ad=18.85 as=18.85 pd=12.54 ps=12.54
XU8 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=125 l=0.5 nf=25 ad=18.85 as=18.85 pd=12.54 ps=12.54
XU9 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=125 l=0.5 nf=25 ad=18.85 as=18.85 pd=12.54 ps=12.54
XU10 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=125 l=0.5 nf=25 ad=18.85 as=18.85 pd=12.54 ps=12.54
XU11 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=125 l=0.5 nf=25 ad=18.85 as=18.85 pd=12.54 ps=12.54
XU12 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=125 l=0.5 nf=25 ad=18.85 as=18.85 pd=12.54 ps=12.54
.ends noureg_pass
