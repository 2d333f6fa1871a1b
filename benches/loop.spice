Noureg loop gain, Tian probe at the pass gate
.include ../cells/noureg_loop.spice

.param vdd=2.5 mode=1 iload=0 cext=0

* The supply has no source resistance here. Through 1 Ohm, stage 2 current moves VIN and with it
* the pass device's source, a second path from N1 to VOUT that the gate break leaves closed.
VSUP sup 0 {vdd}
VJOINSUP sup vin 0
VREFS refsrc 0 1.25
RREF refsrc vref 1k
EEN endrv 0 sup 0 1
REN endrv en 1k
EMODE modedrv 0 sup 0 {mode}
RMODE modedrv mode 1k

XDUT vin 0 en mode vref vout gateo gatei noureg_loop

* bias core current
* XBIASREF is a copy of the core's reference device XMREF held at the voltage of VBS, so its drain
* current is the core current read from a net. A device probe inside the core would break once the
* core is simulated from its extracted layout, where devices are renumbered.
EBIAS biasref 0 xdut.xcore.vbs 0 1
XBIASREF biasref biasref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Tian probe: voltage injection in series, current injection into the pass gate side
VPROBE gatei gateo DC 0 AC 1
IPROBE 0 gatei DC 0 AC 0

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
wrdata loop_op.dat v(vout) ibias

save v(gatei) v(gateo) i(vprobe)
ac dec 40 10m 100meg
wrdata loop_voltage.dat v(gatei) v(gateo)

alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10m 100meg
wrdata loop_current.dat i(vprobe)
.endc
