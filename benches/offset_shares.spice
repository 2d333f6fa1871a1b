Noureg output offset shares of the matched groups, at both ends of the load range
.include ../cells/noureg.spice

.param vdd=2.5 iload=0 cext=0

* The kit models mismatch as a threshold shift alone, so each group's share is the output's
* sensitivity to a 1 mV threshold step on one device of the group, times the group's sigma.
* Each step is taken from the device's own threshold, so the bench also runs under mismatch.
* Device probes need the schematic (signoff sim ... --schematic).

VSUP sup 0 {vdd}
RSUP sup vin 1
VREFS refsrc 0 1.25
RREF refsrc vref 1k
EEN endrv 0 sup 0 1
REN endrv en 1k
EMODE modedrv 0 sup 0 1
RMODE modedrv mode 1k

XDUT vin 0 en mode vref vout noureg
ILOAD vout 0 {iload}

.control
set num_threads=1
optran 1 1 1 100n 300u 0

* full mode at 0 A
alter emode gain=1
alter iload dc=0
op
let base = v(vout)
set vbase = "$&base"
echo "vout_full_0 = $&base"
let current = @m.xdut.xloop.xcore.xamp.xpin1.msky130_fd_pr__pfet_01v8[id]
let gmid = @m.xdut.xloop.xcore.xamp.xpin1.msky130_fd_pr__pfet_01v8[gm]/@m.xdut.xloop.xcore.xamp.xpin1.msky130_fd_pr__pfet_01v8[id]
echo "i_pair_full_0 = $&current"
echo "gmid_pair_full_0 = $&gmid"
let current = @m.xdut.xloop.xcore.xamp.xnsink1.msky130_fd_pr__nfet_01v8[id]
let gmid = @m.xdut.xloop.xcore.xamp.xnsink1.msky130_fd_pr__nfet_01v8[gm]/@m.xdut.xloop.xcore.xamp.xnsink1.msky130_fd_pr__nfet_01v8[id]
echo "i_sink_full_0 = $&current"
echo "gmid_sink_full_0 = $&gmid"
let current = @m.xdut.xloop.xcore.xamp.xpmir1.msky130_fd_pr__pfet_g5v0d10v5[id]
let gmid = @m.xdut.xloop.xcore.xamp.xpmir1.msky130_fd_pr__pfet_g5v0d10v5[gm]/@m.xdut.xloop.xcore.xamp.xpmir1.msky130_fd_pr__pfet_g5v0d10v5[id]
echo "i_mirror_full_0 = $&current"
echo "gmid_mirror_full_0 = $&gmid"
let threshold = @m.xdut.xloop.xcore.xamp.xpin1.msky130_fd_pr__pfet_01v8[delvto]
let stepped = threshold + 1e-3
set stepped = "$&stepped"
set threshold = "$&threshold"
alter @m.xdut.xloop.xcore.xamp.xpin1.msky130_fd_pr__pfet_01v8[delvto] = $stepped
op
let sensitivity = (v(vout) - $vbase)/1e-3
echo "dv_pair_full_0 = $&sensitivity"
alter @m.xdut.xloop.xcore.xamp.xpin1.msky130_fd_pr__pfet_01v8[delvto] = $threshold
let threshold = @m.xdut.xloop.xcore.xamp.xnsink1.msky130_fd_pr__nfet_01v8[delvto]
let stepped = threshold + 1e-3
set stepped = "$&stepped"
set threshold = "$&threshold"
alter @m.xdut.xloop.xcore.xamp.xnsink1.msky130_fd_pr__nfet_01v8[delvto] = $stepped
op
let sensitivity = (v(vout) - $vbase)/1e-3
echo "dv_sink_full_0 = $&sensitivity"
alter @m.xdut.xloop.xcore.xamp.xnsink1.msky130_fd_pr__nfet_01v8[delvto] = $threshold
let threshold = @m.xdut.xloop.xcore.xamp.xpmir1.msky130_fd_pr__pfet_g5v0d10v5[delvto]
let stepped = threshold + 1e-3
set stepped = "$&stepped"
set threshold = "$&threshold"
alter @m.xdut.xloop.xcore.xamp.xpmir1.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $stepped
op
let sensitivity = (v(vout) - $vbase)/1e-3
echo "dv_mirror_full_0 = $&sensitivity"
alter @m.xdut.xloop.xcore.xamp.xpmir1.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $threshold
let threshold = @m.xdut.xloop.xcore.xamp.xncas1.msky130_fd_pr__nfet_g5v0d10v5[delvto]
let stepped = threshold + 1e-3
set stepped = "$&stepped"
set threshold = "$&threshold"
alter @m.xdut.xloop.xcore.xamp.xncas1.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $stepped
op
let sensitivity = (v(vout) - $vbase)/1e-3
echo "dv_ncascode_full_0 = $&sensitivity"
alter @m.xdut.xloop.xcore.xamp.xncas1.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $threshold
let threshold = @m.xdut.xloop.xcore.xamp.xpcas1.msky130_fd_pr__pfet_g5v0d10v5[delvto]
let stepped = threshold + 1e-3
set stepped = "$&stepped"
set threshold = "$&threshold"
alter @m.xdut.xloop.xcore.xamp.xpcas1.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $stepped
op
let sensitivity = (v(vout) - $vbase)/1e-3
echo "dv_pcascode_full_0 = $&sensitivity"
alter @m.xdut.xloop.xcore.xamp.xpcas1.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $threshold

* full mode at 15 mA
alter emode gain=1
alter iload dc=15m
op
let base = v(vout)
set vbase = "$&base"
echo "vout_full_15m = $&base"
let current = @m.xdut.xloop.xcore.xamp.xpin1.msky130_fd_pr__pfet_01v8[id]
let gmid = @m.xdut.xloop.xcore.xamp.xpin1.msky130_fd_pr__pfet_01v8[gm]/@m.xdut.xloop.xcore.xamp.xpin1.msky130_fd_pr__pfet_01v8[id]
echo "i_pair_full_15m = $&current"
echo "gmid_pair_full_15m = $&gmid"
let current = @m.xdut.xloop.xcore.xamp.xnsink1.msky130_fd_pr__nfet_01v8[id]
let gmid = @m.xdut.xloop.xcore.xamp.xnsink1.msky130_fd_pr__nfet_01v8[gm]/@m.xdut.xloop.xcore.xamp.xnsink1.msky130_fd_pr__nfet_01v8[id]
echo "i_sink_full_15m = $&current"
echo "gmid_sink_full_15m = $&gmid"
let current = @m.xdut.xloop.xcore.xamp.xpmir1.msky130_fd_pr__pfet_g5v0d10v5[id]
let gmid = @m.xdut.xloop.xcore.xamp.xpmir1.msky130_fd_pr__pfet_g5v0d10v5[gm]/@m.xdut.xloop.xcore.xamp.xpmir1.msky130_fd_pr__pfet_g5v0d10v5[id]
echo "i_mirror_full_15m = $&current"
echo "gmid_mirror_full_15m = $&gmid"
let threshold = @m.xdut.xloop.xcore.xamp.xpin1.msky130_fd_pr__pfet_01v8[delvto]
let stepped = threshold + 1e-3
set stepped = "$&stepped"
set threshold = "$&threshold"
alter @m.xdut.xloop.xcore.xamp.xpin1.msky130_fd_pr__pfet_01v8[delvto] = $stepped
op
let sensitivity = (v(vout) - $vbase)/1e-3
echo "dv_pair_full_15m = $&sensitivity"
alter @m.xdut.xloop.xcore.xamp.xpin1.msky130_fd_pr__pfet_01v8[delvto] = $threshold
let threshold = @m.xdut.xloop.xcore.xamp.xnsink1.msky130_fd_pr__nfet_01v8[delvto]
let stepped = threshold + 1e-3
set stepped = "$&stepped"
set threshold = "$&threshold"
alter @m.xdut.xloop.xcore.xamp.xnsink1.msky130_fd_pr__nfet_01v8[delvto] = $stepped
op
let sensitivity = (v(vout) - $vbase)/1e-3
echo "dv_sink_full_15m = $&sensitivity"
alter @m.xdut.xloop.xcore.xamp.xnsink1.msky130_fd_pr__nfet_01v8[delvto] = $threshold
let threshold = @m.xdut.xloop.xcore.xamp.xpmir1.msky130_fd_pr__pfet_g5v0d10v5[delvto]
let stepped = threshold + 1e-3
set stepped = "$&stepped"
set threshold = "$&threshold"
alter @m.xdut.xloop.xcore.xamp.xpmir1.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $stepped
op
let sensitivity = (v(vout) - $vbase)/1e-3
echo "dv_mirror_full_15m = $&sensitivity"
alter @m.xdut.xloop.xcore.xamp.xpmir1.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $threshold
let threshold = @m.xdut.xloop.xcore.xamp.xncas1.msky130_fd_pr__nfet_g5v0d10v5[delvto]
let stepped = threshold + 1e-3
set stepped = "$&stepped"
set threshold = "$&threshold"
alter @m.xdut.xloop.xcore.xamp.xncas1.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $stepped
op
let sensitivity = (v(vout) - $vbase)/1e-3
echo "dv_ncascode_full_15m = $&sensitivity"
alter @m.xdut.xloop.xcore.xamp.xncas1.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $threshold
let threshold = @m.xdut.xloop.xcore.xamp.xpcas1.msky130_fd_pr__pfet_g5v0d10v5[delvto]
let stepped = threshold + 1e-3
set stepped = "$&stepped"
set threshold = "$&threshold"
alter @m.xdut.xloop.xcore.xamp.xpcas1.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $stepped
op
let sensitivity = (v(vout) - $vbase)/1e-3
echo "dv_pcascode_full_15m = $&sensitivity"
alter @m.xdut.xloop.xcore.xamp.xpcas1.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $threshold

* eco mode at 0 A
alter emode gain=0
alter iload dc=0
op
let base = v(vout)
set vbase = "$&base"
echo "vout_eco_0 = $&base"
let current = @m.xdut.xloop.xcore.xamp.xpin1.msky130_fd_pr__pfet_01v8[id]
let gmid = @m.xdut.xloop.xcore.xamp.xpin1.msky130_fd_pr__pfet_01v8[gm]/@m.xdut.xloop.xcore.xamp.xpin1.msky130_fd_pr__pfet_01v8[id]
echo "i_pair_eco_0 = $&current"
echo "gmid_pair_eco_0 = $&gmid"
let current = @m.xdut.xloop.xcore.xamp.xnsink1.msky130_fd_pr__nfet_01v8[id]
let gmid = @m.xdut.xloop.xcore.xamp.xnsink1.msky130_fd_pr__nfet_01v8[gm]/@m.xdut.xloop.xcore.xamp.xnsink1.msky130_fd_pr__nfet_01v8[id]
echo "i_sink_eco_0 = $&current"
echo "gmid_sink_eco_0 = $&gmid"
let current = @m.xdut.xloop.xcore.xamp.xpmir1.msky130_fd_pr__pfet_g5v0d10v5[id]
let gmid = @m.xdut.xloop.xcore.xamp.xpmir1.msky130_fd_pr__pfet_g5v0d10v5[gm]/@m.xdut.xloop.xcore.xamp.xpmir1.msky130_fd_pr__pfet_g5v0d10v5[id]
echo "i_mirror_eco_0 = $&current"
echo "gmid_mirror_eco_0 = $&gmid"
let threshold = @m.xdut.xloop.xcore.xamp.xpin1.msky130_fd_pr__pfet_01v8[delvto]
let stepped = threshold + 1e-3
set stepped = "$&stepped"
set threshold = "$&threshold"
alter @m.xdut.xloop.xcore.xamp.xpin1.msky130_fd_pr__pfet_01v8[delvto] = $stepped
op
let sensitivity = (v(vout) - $vbase)/1e-3
echo "dv_pair_eco_0 = $&sensitivity"
alter @m.xdut.xloop.xcore.xamp.xpin1.msky130_fd_pr__pfet_01v8[delvto] = $threshold
let threshold = @m.xdut.xloop.xcore.xamp.xnsink1.msky130_fd_pr__nfet_01v8[delvto]
let stepped = threshold + 1e-3
set stepped = "$&stepped"
set threshold = "$&threshold"
alter @m.xdut.xloop.xcore.xamp.xnsink1.msky130_fd_pr__nfet_01v8[delvto] = $stepped
op
let sensitivity = (v(vout) - $vbase)/1e-3
echo "dv_sink_eco_0 = $&sensitivity"
alter @m.xdut.xloop.xcore.xamp.xnsink1.msky130_fd_pr__nfet_01v8[delvto] = $threshold
let threshold = @m.xdut.xloop.xcore.xamp.xpmir1.msky130_fd_pr__pfet_g5v0d10v5[delvto]
let stepped = threshold + 1e-3
set stepped = "$&stepped"
set threshold = "$&threshold"
alter @m.xdut.xloop.xcore.xamp.xpmir1.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $stepped
op
let sensitivity = (v(vout) - $vbase)/1e-3
echo "dv_mirror_eco_0 = $&sensitivity"
alter @m.xdut.xloop.xcore.xamp.xpmir1.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $threshold
let threshold = @m.xdut.xloop.xcore.xamp.xncas1.msky130_fd_pr__nfet_g5v0d10v5[delvto]
let stepped = threshold + 1e-3
set stepped = "$&stepped"
set threshold = "$&threshold"
alter @m.xdut.xloop.xcore.xamp.xncas1.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $stepped
op
let sensitivity = (v(vout) - $vbase)/1e-3
echo "dv_ncascode_eco_0 = $&sensitivity"
alter @m.xdut.xloop.xcore.xamp.xncas1.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $threshold
let threshold = @m.xdut.xloop.xcore.xamp.xpcas1.msky130_fd_pr__pfet_g5v0d10v5[delvto]
let stepped = threshold + 1e-3
set stepped = "$&stepped"
set threshold = "$&threshold"
alter @m.xdut.xloop.xcore.xamp.xpcas1.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $stepped
op
let sensitivity = (v(vout) - $vbase)/1e-3
echo "dv_pcascode_eco_0 = $&sensitivity"
alter @m.xdut.xloop.xcore.xamp.xpcas1.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $threshold

* eco mode at 1 mA
alter emode gain=0
alter iload dc=1m
op
let base = v(vout)
set vbase = "$&base"
echo "vout_eco_1m = $&base"
let current = @m.xdut.xloop.xcore.xamp.xpin1.msky130_fd_pr__pfet_01v8[id]
let gmid = @m.xdut.xloop.xcore.xamp.xpin1.msky130_fd_pr__pfet_01v8[gm]/@m.xdut.xloop.xcore.xamp.xpin1.msky130_fd_pr__pfet_01v8[id]
echo "i_pair_eco_1m = $&current"
echo "gmid_pair_eco_1m = $&gmid"
let current = @m.xdut.xloop.xcore.xamp.xnsink1.msky130_fd_pr__nfet_01v8[id]
let gmid = @m.xdut.xloop.xcore.xamp.xnsink1.msky130_fd_pr__nfet_01v8[gm]/@m.xdut.xloop.xcore.xamp.xnsink1.msky130_fd_pr__nfet_01v8[id]
echo "i_sink_eco_1m = $&current"
echo "gmid_sink_eco_1m = $&gmid"
let current = @m.xdut.xloop.xcore.xamp.xpmir1.msky130_fd_pr__pfet_g5v0d10v5[id]
let gmid = @m.xdut.xloop.xcore.xamp.xpmir1.msky130_fd_pr__pfet_g5v0d10v5[gm]/@m.xdut.xloop.xcore.xamp.xpmir1.msky130_fd_pr__pfet_g5v0d10v5[id]
echo "i_mirror_eco_1m = $&current"
echo "gmid_mirror_eco_1m = $&gmid"
let threshold = @m.xdut.xloop.xcore.xamp.xpin1.msky130_fd_pr__pfet_01v8[delvto]
let stepped = threshold + 1e-3
set stepped = "$&stepped"
set threshold = "$&threshold"
alter @m.xdut.xloop.xcore.xamp.xpin1.msky130_fd_pr__pfet_01v8[delvto] = $stepped
op
let sensitivity = (v(vout) - $vbase)/1e-3
echo "dv_pair_eco_1m = $&sensitivity"
alter @m.xdut.xloop.xcore.xamp.xpin1.msky130_fd_pr__pfet_01v8[delvto] = $threshold
let threshold = @m.xdut.xloop.xcore.xamp.xnsink1.msky130_fd_pr__nfet_01v8[delvto]
let stepped = threshold + 1e-3
set stepped = "$&stepped"
set threshold = "$&threshold"
alter @m.xdut.xloop.xcore.xamp.xnsink1.msky130_fd_pr__nfet_01v8[delvto] = $stepped
op
let sensitivity = (v(vout) - $vbase)/1e-3
echo "dv_sink_eco_1m = $&sensitivity"
alter @m.xdut.xloop.xcore.xamp.xnsink1.msky130_fd_pr__nfet_01v8[delvto] = $threshold
let threshold = @m.xdut.xloop.xcore.xamp.xpmir1.msky130_fd_pr__pfet_g5v0d10v5[delvto]
let stepped = threshold + 1e-3
set stepped = "$&stepped"
set threshold = "$&threshold"
alter @m.xdut.xloop.xcore.xamp.xpmir1.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $stepped
op
let sensitivity = (v(vout) - $vbase)/1e-3
echo "dv_mirror_eco_1m = $&sensitivity"
alter @m.xdut.xloop.xcore.xamp.xpmir1.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $threshold
let threshold = @m.xdut.xloop.xcore.xamp.xncas1.msky130_fd_pr__nfet_g5v0d10v5[delvto]
let stepped = threshold + 1e-3
set stepped = "$&stepped"
set threshold = "$&threshold"
alter @m.xdut.xloop.xcore.xamp.xncas1.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $stepped
op
let sensitivity = (v(vout) - $vbase)/1e-3
echo "dv_ncascode_eco_1m = $&sensitivity"
alter @m.xdut.xloop.xcore.xamp.xncas1.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $threshold
let threshold = @m.xdut.xloop.xcore.xamp.xpcas1.msky130_fd_pr__pfet_g5v0d10v5[delvto]
let stepped = threshold + 1e-3
set stepped = "$&stepped"
set threshold = "$&threshold"
alter @m.xdut.xloop.xcore.xamp.xpcas1.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $stepped
op
let sensitivity = (v(vout) - $vbase)/1e-3
echo "dv_pcascode_eco_1m = $&sensitivity"
alter @m.xdut.xloop.xcore.xamp.xpcas1.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $threshold

.endc
