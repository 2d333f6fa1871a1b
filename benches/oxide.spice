Noureg thin-oxide terminals through a VIN ramp, start-up and EN toggling
.include ../cells/noureg.spice

.param vdd=2.5 mode=1 iload=0 cext=0

* VIN ramps in 100 us with EN low. EN rises at 110 us, falls at 260 us and rises again at 300 us,
* when VOUT is still up on its capacitors and the soft start begins from zero.
VSUP sup 0 PWL(0 0 100u {vdd})
RSUP sup vin 1
VREFS refsrc 0 1.25
RREF refsrc vref 1k
VEN endrv 0 PWL(0 0 110u 0 110.1u {vdd} 260u {vdd} 260.1u 0 300u 0 300.1u {vdd})
REN endrv en 1k
EMODE modedrv 0 sup 0 {mode}
RMODE modedrv mode 1k

XDUT vin 0 en mode vref vout noureg

* bias core current
* XBIASREF is a copy of the core's reference device XMREF held at the voltage of VBS, so its drain
* current is the core current read from a net. A device probe inside the core would break once the
* core is simulated from its extracted layout, where devices are renumbered.
* The copy's charge currents ring from step to step under trapezoidal integration (by up to 8 %), so
* the gate has a source of its own and the drain current is read through a 1 us low-pass.
EBIASGATE biasgate 0 xdut.xloop.xcore.vbs 0 1
EBIASDRAIN biassense 0 xdut.xloop.xcore.vbs 0 1
VBIAS biassense biasdrain 0
XBIASREF biasdrain biasgate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
FBIAS 0 biasread VBIAS 1
RBIASREAD biasread 0 1meg
CBIASREAD biasread 0 1p

ILOAD vout 0 {iload}
CEXT vout 0 {cext}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* nets on the terminals of the thin-oxide devices (input pair, folding sinks, VBN diode)
* tests/test_benches.py fails when a thin-oxide device of the cells has a net that is not saved here.
save v(vin) v(en) v(vout) v(biasread)
save v(xdut.xloop.xcore.tail) v(xdut.xloop.xcore.f1) v(xdut.xloop.xcore.f2)
save v(xdut.xloop.vfb) v(xdut.xloop.vrefd) v(xdut.xloop.xcore.vbn)
tran 10n 450u 0 50n
let ibias = v(biasread)/1e6
wrdata oxide.dat v(vin) v(en) v(vout) ibias v(xdut.xloop.xcore.tail) v(xdut.xloop.xcore.f1)
+ v(xdut.xloop.xcore.f2) v(xdut.xloop.vfb) v(xdut.xloop.vrefd) v(xdut.xloop.xcore.vbn)
.endc
