Noureg dropout at 15 mA, full mode
.include ../cells/noureg.spice

.param vdd=2.5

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

* load, 15 mA down to 0.6 V at the output
* Below 0.6 V the sink eases off to nothing at 0 V, as a real load does when its rail collapses. An
* ideal sink would pull VOUT below ground at the bottom of the sweep, where nothing can source it.
VSENSE vout load 0
BLOAD load 0 I = 15m * min(1, max(v(load), 0) / 0.6)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* operating point fallback
* Run the transient fallback for 300 us, so the loop settles. A failed operating point falls back to
* a 10 us transient by default, which ends inside the soft start.
optran 1 1 1 100n 300u 0

* Newton iterations a step
* As in the DC regulation bench, where the default of 100 sent points at 15 mA, 2.2 V and -40 C to
* the transient fallback.
option itl1=500

save v(sup) v(vin) v(vout) i(vsense) i(ebias)

* nominal input
op
let ibias = -i(ebias)
wrdata dropout_op.dat v(sup) v(vin) v(vout) i(vsense) ibias

* input from 1.2 to 2.7 V
dc VSUP 1.2 2.7 5m
let ibias = -i(ebias)
wrdata dropout.dat v(vin) v(vout) i(vsense) ibias
.endc
