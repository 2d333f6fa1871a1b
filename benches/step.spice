Noureg load step, 1 to 15 mA with 1 us edges, full mode
.include ../cells/noureg.spice

.param vdd=2.5 cext=0

VSUP sup 0 {vdd}
RSUP sup vin 1
VREFS refsrc 0 1.25
RREF refsrc vref 1k
VEN endrv 0 PWL(0 0 10u 0 10.1u {vdd})
REN endrv en 1k
VMODE modedrv 0 {vdd}
RMODE modedrv mode 1k

XDUT vin 0 en mode vref vout noureg

* The sink has nothing to draw from while EN is low, so its 1 mA ramps in 150 us after EN,
* when start-up must have settled. Step at 230 us, release at 270 us.
VSENSE vout load 0
ILOAD load 0 PWL(0 0 160u 0 170u 1m 230u 1m 231u 15m 270u 15m 271u 1m)
CEXT vout 0 {cext}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vout) i(vsense) @m.xdut.xloop.xcore.xbias.xmref.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 10n 320u 0 50n
let ibias = @m.xdut.xloop.xcore.xbias.xmref.msky130_fd_pr__nfet_g5v0d10v5[id]
wrdata step.dat v(vout) i(vsense) ibias
.endc
