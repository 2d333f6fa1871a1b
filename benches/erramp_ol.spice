Noureg error amplifier open loop into the pass gate
.include ../cells/noureg_core.spice
.include ../cells/noureg_pass.spice
.include ../cells/noureg_fbdiv.spice
.include ../cells/noureg_refdiv.spice
.include ../cells/noureg_cout.spice

.param vdd=2.5 mode=1 iload=1m cext=0

VSUP sup 0 {vdd}
RSUP sup vin 1
VREFS refsrc 0 1.25
RREF refsrc vref 1k
EEN endrv 0 sup 0 1
REN endrv en 1k
EMODE modedrv 0 sup 0 {mode}
RMODE modedrv mode 1k

XCORE vin 0 en mode vrefd vfb gate vout noureg_core
XPASS vin gate vout noureg_pass
XFB vout tap 0 noureg_fbdiv
XREF vref vrefd 0 noureg_refdiv
XCOUT vout 0 noureg_cout
CWGATE gate 0 100f
CWOUT vout 0 200f

* bias core current
* XBIASREF is a copy of the core's reference device XMREF held at the voltage of VBS, so its drain
* current is the core current read from a net. A device probe inside the core would break once the
* core is simulated from its extracted layout, where devices are renumbered.
EBIAS biasref 0 xcore.vbs 0 1
XBIASREF biasref biasref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* DC servo
* The inductor closes the loop below 1 mHz, so the amplifier sits at its own regulating point and
* the AC source drives VFB open loop from 1 Hz up.
LSERVO tap vfb 1meg
CINJECT vfb inject 1
VINJECT inject 0 DC 0 AC 1

ILOAD vout 0 {iload}
CEXT vout 0 {cext}

.control
set num_threads=1
op
let vout_v = v(vout)
let offset_mv = 1e3*(v(vfb) - v(vrefd))
let ibias_ua = -1e6*i(ebias)
print vout_v offset_mv ibias_ua

ac dec 20 1 1g
let amp = v(vout)/v(vfb)
let loop = -v(tap)/v(vfb)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac dc_gain_db find vdb(vout) at=1
meas ac ugf_hz when loopdb=0
meas ac phase_at_ugf find loopph at=ugf_hz
let pm_deg = 180 + phase_at_ugf
print dc_gain_db ugf_hz pm_deg
.endc
