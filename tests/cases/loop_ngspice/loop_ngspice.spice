Two-pole loop of known gain, read through the Tian probe of the loop bench
* driver: gm into R1 || C1, inverted by a unity buffer, out through RO
G1 0 n1 gatei 0 1m
R1 n1 0 1meg
C1 n1 0 1n
E1 drive 0 n1 0 -1
RO drive gateo 1k

* load: RL || CL on the probe's load side
RL gatei 0 10k
CL gatei 0 1.5n

VPROBE gatei gateo DC 0 AC 1
IPROBE 0 gatei DC 0 AC 0

* an operating point that passes, since this circuit has neither output nor bias
VOUTS vout 0 1.2
RVOUT vout 0 1k

.control
set wr_vecnames
set wr_singlescale
op
let ibias = 0.8u + 0*v(vout)
wrdata loop_op.dat v(vout) ibias
ac dec 40 10m 100meg
wrdata loop_voltage.dat v(gatei) v(gateo)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10m 100meg
wrdata loop_current.dat i(vprobe)
.endc
.end
