Noureg error amplifier open loop into the pass gate
.include ../cells/noureg_core.spice
.include ../cells/noureg_pass.spice
.include ../cells/noureg_fbdiv.spice
.include ../cells/noureg_refdiv.spice
.include ../cells/noureg_cout.spice

.param vdd=2.5 mode=1 iload=1m cext=0

VSUP sup 0 DC {vdd} AC 0
RSUP sup vin 1
VREFS refsrc 0 1.25
RREF refsrc vref 1k
EEN endrv 0 sup 0 1
REN endrv en 1k
EMODE modedrv 0 sup 0 {mode}
RMODE modedrv mode 1k

XCORE vin 0 en mode vrefd vfb gate vout noureg_core
XPASS vin gate passout noureg_pass
VPASS passout vout 0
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

* The servo is too slow for the transient fallback, so a failed operating point (15 mA at ss and
* -40 C) would end far from regulation. The nodeset starts it near the regulated point. The tap is
* left free, since a wrong divider puts it elsewhere and a nodeset there stopped convergence.
.nodeset v(vout)=1.2 v(vfb)=0.6

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let vout_v = v(vout)
let offset_mv = 1e3*(v(vfb) - v(vrefd))
let ibias_ua = -1e6*i(ebias)
let ipass_ma = 1e3*i(vpass)
let isup_ua = -1e6*i(vsup)
print vout_v offset_mv ibias_ua ipass_ma isup_ua
wrdata erramp_ol_op.dat v(vout) v(vfb) v(vrefd) i(vpass) i(vsup) i(ebias)

* drive on VFB
save v(vout) v(vfb) v(tap) v(vin)
ac dec 20 1 1g
wrdata erramp_ol_fb.dat v(vout) v(vfb)
let amp = v(vout)/v(vfb)
let loop = -v(tap)/v(vfb)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac dc_gain_db find vdb(vout) at=1
meas ac ugf_hz when loopdb=0
meas ac phase_at_ugf find loopph at=ugf_hz
let pm_deg = 180 + phase_at_ugf
print dc_gain_db ugf_hz pm_deg

* drive on VIN, VFB held
alter @vinject[acmag] = 0
alter @vsup[acmag] = 1
ac dec 20 1k 10meg
wrdata erramp_ol_vin.dat v(vout) v(vin)
.endc
