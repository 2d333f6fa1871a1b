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

* bias core current
* XBIASREF is a copy of the core's reference device XMREF held at the voltage of VBS, so its drain
* current is the core current read from a net. A device probe inside the core would break once the
* core is simulated from its extracted layout, where devices are renumbered.
EBIAS biasref 0 xdut.xloop.xcore.vbs 0 1
XBIASREF biasref biasref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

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
save v(vout) i(ebias)
op
let ibias = -i(ebias)
wrdata psrr_op.dat v(vout) ibias

save v(vin) v(vout)
ac dec 20 1k 10meg
wrdata psrr.dat v(vin) v(vout)
.endc
