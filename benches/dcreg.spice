Noureg DC regulation over line and load in both modes
.include ../cells/noureg.spice

.param vdd=2.5 iload=0 cext=0

* supply, reference and pin drives
VSUP sup 0 {vdd}
RSUP sup vin 1
VREFS refsrc 0 1.25
RREF refsrc vref 1k
EEN endrv 0 sup 0 1
REN endrv en 1k
EMODE modedrv 0 sup 0 1
RMODE modedrv mode 1k

XDUT vin 0 en mode vref vout noureg

* bias core current
* XBIASREF is a copy of the core's reference device XMREF held at the voltage of VBS, so its drain
* current is the core current read from a net. A device probe inside the core would break once the
* core is simulated from its extracted layout, where devices are renumbered.
EBIAS biasref 0 xdut.xloop.xcore.vbs 0 1
XBIASREF biasref biasref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* load, with a sense source so the data carry the load current
VSENSE vout load 0
ILOAD load 0 {iload}
CEXT vout 0 {cext}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* operating point fallback
* Run the transient fallback for 300 us, so the loop settles. Under ngbehavior=hsa every DC point
* starts from a cold operating point, and where Newton, gmin and source stepping all fail, ngspice
* runs a 10 us transient by default, which ends inside the soft start with VOUT below ground.
optran 1 1 1 100n 300u 0

* Newton iterations a step
* With the default 100, gmin stepping failed from the cold start at 2.2 V, 12 to 15 mA and -40 C,
* and 500 lets every point converge on its own at each corner and temperature. Some mismatch samples
* at ss and -40 C still fall back at some points, because from a cold start at every point neither
* 2000 iterations, finer gmin or source stepping, nodesets on the bias and loop nets nor a serpentine
* sweep order found all of them.
option itl1=500

save v(vout) i(vsense) i(ebias)

* full mode, 0 to 15 mA
dc VSUP 2.2 2.7 0.05 ILOAD 0 15m 3m
let ibias = -i(ebias)
wrdata dcreg_full.dat v(vout) i(vsense) ibias

* eco mode, 0 to 1 mA
alter emode gain=0
dc VSUP 2.2 2.7 0.05 ILOAD 0 1m 0.2m
let ibias = -i(ebias)
wrdata dcreg_eco.dat v(vout) i(vsense) ibias
.endc
