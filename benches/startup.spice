Noureg start-up from EN at no load
.include ../cells/noureg.spice

.param vdd=2.5 mode=1 iload=0 cext=0

VSUP sup 0 {vdd}
RSUP sup vin 1
VREFS refsrc 0 1.25
RREF refsrc vref 1k
VEN endrv 0 PWL(0 0 10u 0 10.1u {vdd})
REN endrv en 1k
VMODE modedrv 0 {mode*vdd}
RMODE modedrv mode 1k

XDUT vin 0 en mode vref vout noureg

ILOAD vout 0 {iload}
CEXT vout 0 {cext}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(en) v(vout) @m.xdut.xloop.xcore.xbias.xmref.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 10n 220u 0 50n
let ibias = @m.xdut.xloop.xcore.xbias.xmref.msky130_fd_pr__nfet_g5v0d10v5[id]
wrdata startup.dat v(en) v(vout) ibias
.endc
