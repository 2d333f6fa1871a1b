* noureg_bias: beta multiplier, stage 1 unit current, EN and MODE logic
.subckt noureg_bias VIN VSS EN MODE VREFD VOUT VBP VBN VCN VCP VBS VBL MODES ENB ENI

* beta multiplier, 1.1 uA core
XPB1 VBPC VBPC VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror top, long for matching
XPB2 VBS VBPC VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with XPB1
XMREF VBS VBS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1.1 uA core
XNB1 VBPC VBS RB VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=2 nf=4 ad=13.92 as=13.92 pd=97.74 ps=97.74 $ W/L 4x XMREF
XRB RB VSS VSS sky130_fd_pr__res_high_po w=0.69 l=100 $ about 48 kOhm

* start-up
* The pull-up chain stays on at about 0.1 uA once the core runs, so XNSU2 must hold SU well below
* the threshold of XNSU1 at every corner.
XPSU1 SA ENB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ EN gate of the start-up leg
XPSU2 SB VBS SA VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, start-up pull-up near 0.1 uA
XPSU3 SU VBS SB VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, as XPSU2
XNSU1 VBPC SU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ start-up pull on VBPC
XNSU2 SU VBS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, holds SU low once running
XNSU3 SU ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ SU low while EN is low

* EN and MODE inverters
XPEN1 ENB EN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ EN inverter, threshold near VIN/2
XNEN1 ENB EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ EN inverter, threshold near VIN/2
XPEN2 ENI ENB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second EN inverter
XNEN2 ENI ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second EN inverter
XPMD1 MODEB MODE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ MODE inverter, threshold near VIN/2
XNMD1 MODEB MODE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ MODE inverter, threshold near VIN/2

* slow MODES edge
* Long devices slow MODES to about 1 us, so the floor leg and the full sink turn together and
* the stage 1 mirrors follow without a step.
XPMD2 MODES MODEB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, slows MODES
XNMD2 MODES MODEB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, slows MODES

* stage 1 unit current
* VBP sums the MODE floor and the stage 2 replicas from the amplifier.
XPREF VBP VBP VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ VBP unit
XNFLE VBP VBS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 7 nA eco floor; less turns the replica loop positive at ff, 85 C, eco, 0 A
XNFLF VBP VBS FLF VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 40 nA full floor, low for no-load margin
XNFLS FLF MODES VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ full floor switch

* start-up boost
* BOOST holds the full floor and a boost leg on, in eco mode too, while VOUT is below about 0.7 V and
* until TIMER passes a threshold (about 15 us after EN at tt). On the eco floor alone N1 takes about
* 90 us to reach stage 2's threshold at ss and -40 C, and after a short EN low the loop takes over
* from the restarted soft start with N1 at VSS and overshoots. The timer must run out before the
* ramp does, or the boost's release steps the output.
XPDET BOOST VBPC VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, about 40 nA
XNDET BOOST VOUT BD VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ VOUT sense, trips near one threshold
XNDETT BD TIMER VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XNDET
XNDETE BOOST ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ boost off with EN low
XNFLB FLF BOOST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost switch beside XNFLS
XNFLBL VBP VBS FLB VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost leg, about 0.14 uA
XNFLBS FLB BOOST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost leg switch

* soft-start timer
XPTIM TIMER VBPC VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XPDET, off once TIMER reaches VIN
XCTIM TIMER VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pF
XNTIM TIMER ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, so TIMER empties within an EN low of a few ns, as N1 does

* sink and cascode bias legs
XPSB VBN VBP VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 unit to VBN
XNSB VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1/10 of a sink
XPCB VCN VBP VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ scaled part of VCN
XPCF VCN VBPC VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ fixed part of VCN
XNCB VCN VCN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ VCN diode
XNPB VCP VCN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ VCN copy into the VCP leg
XPPB VCP VCP VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 4x the cascode density

* full sink bias
* The full sink gates (about 5 pF) sit on their own diode, because their source steps with MODE and
* would otherwise drag VBS and stall the core. The leg runs in full mode only.
XPBLS BLS MODEB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ MODE switch, off in eco
XPBL VBL VBPC BLS VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XPB2, 0.9 uA through the switch
XNBL VBL VBL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 3/4 of XMREF, sets the full sink near 75 uA

* disable
XPDBC VBPC ENI VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off with EN low, minimum size
XNDBS VBS ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off with EN low, minimum size
XPDBP VBP ENI VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off with EN low, minimum size
XNDBN VBN ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off with EN low, minimum size
XNDCN VCN ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off with EN low, minimum size
XNDBL VBL ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ full sink off with EN low, so the output stays up and drags nothing through Cc
XPDCP VCP ENI VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off with EN low, minimum size

* soft-start discharge
XNSS VREFD ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, so Css empties within an EN low of a few ns
.ends noureg_bias
