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

* The sink has nothing to draw from while EN is low, so its 1 mA ramps in 150 us after EN,
* when start-up must have settled. Step at 230 us, release at 270 us.
VSENSE vout load 0
ILOAD load 0 PWL(0 0 160u 0 170u 1m 230u 1m 231u 15m 270u 15m 271u 1m)
CEXT vout 0 {cext}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vout) i(vsense) v(biasread)
tran 10n 320u 0 50n
let ibias = v(biasread)/1e6
wrdata step.dat v(vout) i(vsense) ibias
.endc
