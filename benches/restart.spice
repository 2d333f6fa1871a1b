Noureg restart: EN low for a short time with the output still up, no load
.include ../cells/noureg.spice

* EN rises at 10 us, the output settles, EN falls at 90 us and rises again toff later. Both EN edges
* take 10 ns, as a logic driver's do.
.param vdd=2.5 mode=1 cext=0 toff=0.3u

VSUP sup 0 {vdd}
RSUP sup vin 1
VREFS refsrc 0 1.25
RREF refsrc vref 1k
VEN endrv 0 PWL(0 0 10u 0 10.01u {vdd} 90u {vdd} 90.01u 0 {90.01e-6+toff} 0 {90.02e-6+toff} {vdd})
REN endrv en 1k
VMODE modedrv 0 {mode*vdd}
RMODE modedrv mode 1k

XDUT vin 0 en mode vref vout noureg

* bias core current, read as in the start-up bench: a copy of XMREF held at VBS, through a 1 us low-pass
EBIASGATE biasgate 0 xdut.xloop.xcore.vbs 0 1
EBIASDRAIN biassense 0 xdut.xloop.xcore.vbs 0 1
VBIAS biassense biasdrain 0
XBIASREF biasdrain biasgate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
FBIAS 0 biasread VBIAS 1
RBIASREAD biasread 0 1meg
CBIASREAD biasread 0 1p

CEXT vout 0 {cext}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(en) v(vout) v(biasread)
tran 10n 295u 0 20n
let ibias = v(biasread)/1e6
wrdata restart.dat v(en) v(vout) ibias
.endc
