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

.control
set num_threads=1
save v(vin) v(vout) @m.xdut.xloop.xcore.xbias.xmref.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 50n 150u 0 100n
let ibias = @m.xdut.xloop.xcore.xbias.xmref.msky130_fd_pr__nfet_g5v0d10v5[id]
meas tran start_time when ibias=0.1u rise=1
meas tran vin_start_v find v(vin) at=start_time
meas tran ibias_end find ibias at=149u
meas tran vout_end find v(vout) at=149u
let ibias_ua = 1e6*ibias_end
let vout_v = vout_end
print ibias_ua vin_start_v vout_v
.endc
