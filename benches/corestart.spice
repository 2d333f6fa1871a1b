Noureg core alone: bias start-up against a VIN ramp
.include ../cells/noureg_pass.spice

.param vdd=2.5 mode=1

* VIN ramps from zero in 100 us, EN on VIN and MODE at mode x VIN
VSUP vin 0 PWL(0 0 100u {vdd})
REN vin en 1k
EMODE modesrc 0 vin 0 {mode}
RMODE modesrc mode 1k

* 0.6 V reference that ramps with VIN, through the reference divider's Thevenin resistance
EREF refsrc 0 vin 0 {0.6/vdd}
RREF refsrc vrefd 297k

* pass device on GATE, its output held near 1.2 V and ramped with VIN so that no junction is forward
EOUT outsrc 0 vin 0 {1.2/vdd}
ROUT outsrc vout 1
XPASS vin gate vout noureg_pass

XDUT vin 0 en mode vrefd vrefd gate vout noureg_core

* Bias current from nets only: a copy of XMREF on the same gate voltage
EVBS vbscopy 0 xdut.vbs 0 1
VSENSE vbscopy ref 0
XREF ref ref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

.control
set num_threads=1
save v(vin) i(vsense)
tran 50n 150u 0 100n
meas tran ibias_end find i(vsense) at=149u
let ibias_ua = 1e6*ibias_end
print ibias_ua
.endc
