* noureg_core: error amplifier and its bias
.include noureg_erramp.spice
.include noureg_bias.spice

.subckt noureg_core VIN VSS EN MODE VREFD VFB GATE VOUT
XAMP VIN VSS VREFD VFB GATE VOUT VBP VBN VCN VCP VBS VBL MODES ENB ENI noureg_erramp
XBIAS VIN VSS EN MODE VREFD VOUT VBP VBN VCN VCP VBS VBL MODES ENB ENI noureg_bias
.ends noureg_core
