Noureg ground current against load, full mode then eco mode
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

* load steps
* VSTEP counts the steps and the sink takes each step's current, so that one DC sweep holds the
* uneven loads: 0, 10 uA, 100 uA, 1, 5, 10 and 15 mA.
VSTEP step 0 0
VSENSE vout load 0
BLOAD load 0 I = pwl(v(step), 0, 0, 1, 10u, 2, 100u, 3, 1m, 4, 5m, 5, 10m, 6, 15m)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* operating point fallback
* Run the transient fallback for 300 us, so the loop settles. A failed operating point falls back to
* a 10 us transient by default, which ends inside the soft start, and a dead bias stays dead in it
* for the check on each point.
optran 1 1 1 100n 300u 0

* Newton iterations a step
* As in the DC regulation bench, where the default of 100 sent points at 15 mA, 2.2 V and -40 C to
* the transient fallback.
option itl1=500

save v(vout) i(vsup) i(vsense) i(ebias)

* full mode, 0 to 15 mA
dc VSTEP 0 6 1
let ibias = -i(ebias)
wrdata ground_full.dat v(vout) i(vsup) i(vsense) ibias

* eco mode, 0 to 1 mA
alter emode gain=0
dc VSTEP 0 3 1
let ibias = -i(ebias)
wrdata ground_eco.dat v(vout) i(vsup) i(vsense) ibias
.endc
