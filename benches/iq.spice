Noureg quiescent current, full mode then eco mode
.include ../cells/noureg.spice

.param vdd=2.5 cext=0

* EN rises twice, MODE falls while EN is low, so each mode starts up on its own
VSUP sup 0 {vdd}
RSUP sup vin 1
VREFS refsrc 0 1.25
RREF refsrc vref 1k
VEN endrv 0 PWL(0 0 10u 0 10.1u {vdd} 220u {vdd} 220.1u 0 250u 0 250.1u {vdd})
REN endrv en 1k
VMODE modedrv 0 PWL(0 {vdd} 230u {vdd} 230.1u 0)
RMODE modedrv mode 1k

XDUT vin 0 en mode vref vout noureg

CEXT vout 0 {cext}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(en) v(mode) v(vout) i(vsup) @m.xdut.xloop.xcore.xbias.xmref.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 20n 460u 0 100n
let ibias = @m.xdut.xloop.xcore.xbias.xmref.msky130_fd_pr__nfet_g5v0d10v5[id]
wrdata iq.dat v(en) v(mode) v(vout) i(vsup) ibias
.endc
