Noureg bias start-up against a VIN ramp
.include ../cells/noureg.spice

.param vdd=2.5

* VIN ramps from zero in 100 us with EN and MODE tied to it
VSUP sup 0 PWL(0 0 100u {vdd})
RSUP sup vin 1
VREFS refsrc 0 1.25
RREF refsrc vref 1k
REN vin en 1k
RMODE vin mode 1k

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

.control
set num_threads=1
save v(vin) v(vout) v(biasread)
tran 50n 150u 0 100n
let ibias = v(biasread)/1e6
meas tran start_time when ibias=0.1u rise=1
meas tran vin_start_v find v(vin) at=start_time
meas tran ibias_end find ibias at=149u
meas tran vout_end find v(vout) at=149u
let ibias_ua = 1e6*ibias_end
let vout_v = vout_end
print ibias_ua vin_start_v vout_v
.endc
