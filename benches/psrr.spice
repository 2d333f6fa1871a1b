Noureg supply rejection at 8 mA, full mode
.include ../cells/noureg.spice

.param vdd=2.5 iload=8m cext=0

* EN and MODE follow the supply, as CMOS levels from VIN do
VSUP sup 0 DC {vdd} AC 1
RSUP sup vin 1
VREFS refsrc 0 1.25
RREF refsrc vref 1k
EEN endrv 0 sup 0 1
REN endrv en 1k
EMODE modedrv 0 sup 0 1
RMODE modedrv mode 1k

XDUT vin 0 en mode vref vout noureg

ILOAD vout 0 {iload}
CEXT vout 0 {cext}

.control
set num_threads=1

* operating point fallback
* A failed operating point falls back to a 10 us transient, which ends inside the soft start. 300 us
* lets the loop settle, and a dead bias stays dead for the check below.
optran 1 1 1 100n 300u 0

set wr_vecnames
set wr_singlescale
save v(vout) @m.xdut.xloop.xcore.xbias.xmref.msky130_fd_pr__nfet_g5v0d10v5[id]
op
let ibias = @m.xdut.xloop.xcore.xbias.xmref.msky130_fd_pr__nfet_g5v0d10v5[id]
wrdata psrr_op.dat v(vout) ibias

save v(vin) v(vout)
ac dec 20 1k 10meg
wrdata psrr.dat v(vin) v(vout)
.endc
