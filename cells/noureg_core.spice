* noureg_core: error amplifier and its bias
.include noureg_erramp.spice
.include noureg_bias.spice

.subckt noureg_core VIN VSS EN MODE VREFD VFB GATE VOUT
* TAIL, F1, F2, N1 and M2 are brought up to this level only so that testbenches probe them by one name
* in the schematic and in the extracted core, which is flat.
XAMP VIN VSS VREFD VFB GATE VOUT VBP VBN VCN VCP VBS VBL MODES ENB ENI TAIL F1 F2 N1 M2 noureg_erramp
XBIAS VIN VSS EN MODE VREFD VOUT VBP VBN VCN VCP VBS VBL MODES ENB ENI noureg_bias
.ends noureg_core
