Divider and RC low-pass of known rejection, in the layout of the PSRR bench
VSUP sup 0 DC 2.5 AC 1
RSUP sup vin 1
R1 vin vout 1k
R2 vout 0 923.0769
C1 vout 0 50n

VOUTS bias 0 1.2
RBIAS bias 0 1k

.control
set wr_vecnames
set wr_singlescale
op
let ibias = 0.8u + 0*v(vout)
wrdata psrr_op.dat v(vout) ibias
ac dec 20 1k 10meg
wrdata psrr.dat v(vin) v(vout)
.endc
.end
