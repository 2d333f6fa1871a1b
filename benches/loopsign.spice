Noureg loop signs, current kick into the pass gate
.include ../cells/noureg_loop.spice

.param vdd=2.5 mode=1 iload=1m cext=0

VSUP sup 0 {vdd}
RSUP sup vin 1
VREFS refsrc 0 1.25
RREF refsrc vref 1k
EEN endrv 0 sup 0 1
REN endrv en 1k
EMODE modedrv 0 sup 0 {mode}
RMODE modedrv mode 1k

XDUT vin 0 en mode vref vout gateo gatei noureg_loop
VJOIN gateo gatei 0

* kick
* 10 uA for 200 ns out of the gate net pulls GATE down, so the pass turns on harder and VOUT rises.
IKICK gatei 0 PWL(0 0 20u 0 20.01u 10u 20.2u 10u 20.21u 0)

ILOAD vout 0 {iload}
CEXT vout 0 {cext}

.control
set num_threads=1
save v(gatei) v(vout) v(xdut.vfb) v(xdut.xcore.n1) v(xdut.xcore.m2) v(xdut.xcore.f2)
tran 2n 40u 18u 2n

* sign of each node while the kick is on, and what is left 10 us later
meas tran gate0 avg v(gatei) from=19u to=20u
meas tran vout0 avg v(vout) from=19u to=20u
meas tran vfb0 avg v(xdut.vfb) from=19u to=20u
meas tran n10 avg v(xdut.xcore.n1) from=19u to=20u
meas tran m20 avg v(xdut.xcore.m2) from=19u to=20u
meas tran gate1 find v(gatei) at=20.03u
meas tran vout1 find v(vout) at=20.1u
meas tran vfb1 find v(xdut.vfb) at=20.1u
meas tran m21 find v(xdut.xcore.m2) at=20.1u
meas tran n11 find v(xdut.xcore.n1) at=20.1u
meas tran gate2 find v(gatei) at=20.19u
meas tran vout3 find v(vout) at=30.2u
let gate_kick_mv = 1e3*(gate1 - gate0)
let vout_mv = 1e3*(vout1 - vout0)
let vfb_mv = 1e3*(vfb1 - vfb0)
let m2_mv = 1e3*(m21 - m20)
let n1_mv = 1e3*(n11 - n10)
let gate_end_mv = 1e3*(gate2 - gate0)
let vout_left_mv = 1e3*(vout3 - vout0)
print gate_kick_mv vout_mv vfb_mv m2_mv n1_mv gate_end_mv vout_left_mv
.endc
