Noureg MODE change at 1 mA, eco to full and back
.include ../cells/noureg.spice

.param vdd=2.5 iload=1m cext=0

VSUP sup 0 {vdd}
RSUP sup vin 1
VREFS refsrc 0 1.25
RREF refsrc vref 1k
VEN endrv 0 PWL(0 0 10u 0 10.1u {vdd})
REN endrv en 1k
VMODE modedrv 0 PWL(0 0 260u 0 260.1u {vdd} 360u {vdd} 360.1u 0)
RMODE modedrv mode 1k

XDUT vin 0 en mode vref vout noureg

* The load ramps in 150 us after EN, since the sink has nothing to draw from before start-up.
ILOAD vout 0 PWL(0 0 160u 0 170u {iload})
CEXT vout 0 {cext}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(mode) v(vout) @m.xdut.xloop.xcore.xbias.xmref.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 10n 460u 0 50n
let ibias = @m.xdut.xloop.xcore.xbias.xmref.msky130_fd_pr__nfet_g5v0d10v5[id]
wrdata modestep.dat v(mode) v(vout) ibias
.endc
