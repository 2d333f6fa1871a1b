* noureg_erramp: folded-cascode error amplifier, load-following stage 2
.subckt noureg_erramp VIN VSS VREFD VFB GATE VOUT VBP VBN VCN VCP VBS VBL MODES ENB ENI TAIL F1 F2 N1 M2

* input pair, n-well on the tail
XPTAIL TAIL VBP VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 3 units of VBP, 0.9 uA at no load
XPIN1 F1 VFB TAIL TAIL sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ W/L 10, weak inversion, 2x area for offset
XPIN2 F2 VREFD TAIL TAIL sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ W/L 10, weak inversion, 2x area for offset

* folding sinks
XNSINK1 F1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=10 ad=5.8 as=6.96 pd=46.9 ps=56.28 $ 10x VBN, long for offset
XNSINK2 F2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=10 ad=5.8 as=6.96 pd=46.9 ps=56.28 $ 10x VBN, long for offset

* folded cascode
XNCAS1 N1 VCN F1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48 $ gm_c about 7x gm1
XNCAS2 M2 VCN F2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48 $ gm_c about 7x gm1, Cc path

* cascoded mirror
XPMIR1 A1 M2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1 nf=8 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ wide for headroom at 30 uA
XPMIR2 A2 M2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1 nf=8 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ wide for headroom at 30 uA
XPCAS1 N1 VCP A1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1 nf=8 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ as the mirror
XPCAS2 M2 VCP A2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1 nf=8 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ as the mirror

* stage 2 and GATE diode
XNOUT GATE N1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48 $ N1 at 1.6 V for 1.3 mA
XPDIODE GATE GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=125 l=0.5 nf=25 ad=18.85 as=18.85 pd=12.54 ps=12.54 $ one pass unit, K = 12

* stage 2 replicas into VBP
* Each replica is capped from VBS. Uncapped, the N1 replica and the stage 1 bias form a local loop
* whose gain passes 1 near 1 mA at ff, 85 C, and the extra unit current at 15 mA costs cascode headroom.
* XNREP is 0.9 long because at 0.7 its threshold spread let it carry three times as much at ff, 85 C
* as at ss, -40 C, and that stage 1 current cost phase margin at no load with the external capacitor.
XNREP VBP N1 REPS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.9 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ I2/55 at no load, I2/120 at 1 mA
XNRLIM REPS VBS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 $ as XMREF, caps XNREP near 1.1 uA
XNREP2 VBP N1 REPS2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=2.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ I2/140, carries the high loads
XNRLIM2 REPS2 VBS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 1.5x XMREF, caps XNREP2 near 1.7 uA

* compensation
XCC VOUT F2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF straight into F2; a 260 Ohm series resistor cost 1.7 deg at 15 mA
XCN1 N1 VSS sky130_fd_pr__cap_mim_m3_1 w=19 l=19 $ about 0.73 pF, with XCNK and the drawn wiring sets the Cc loop crossover

* second N1 capacitor
* XCNK returns to VIN. Returned to ENI it kicked N1 up at every EN edge, and a restart with VOUT still
* up then overshot to 1.97 V at ss, -40 C; the start-up boost now does what the kick did.
XCNK N1 VIN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ about 0.25 pF, apart from XCN1 because one larger plate moved the N1 wiring and cost 3 deg at 15 mA

* minimum-load sink
XNLOADE VOUT VBS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=2 nf=8 ad=14.5 as=16.24 pd=104.32 ps=116.84 $ about 7 uA, eco floor, sets the output pole at 0 A
XNLOADF1 VOUT VBL SINKF VSS sky130_fd_pr__nfet_g5v0d10v5 w=640 l=2 nf=32 ad=92.8 as=95.7 pd=649.6 ps=669.9 $ with F2 about 75 uA, full floor
XNLOADF2 VOUT VBL SINKF VSS sky130_fd_pr__nfet_g5v0d10v5 w=640 l=2 nf=32 ad=92.8 as=95.7 pd=649.6 ps=669.9 $ second half of the full sink
XNLOADS SINKF MODES VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=3.48 pd=21.16 ps=25.74 $ full sink switch, low drop

* disable
XPGATEUP GATE ENI VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ GATE to VIN with EN low
XPMIRUP M2 ENI VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror off with EN low
XNN1DN N1 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ N1 to VSS with EN low
XNTAILDN TAIL ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail to VSS with EN low

.ends noureg_erramp
