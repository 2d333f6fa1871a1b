* noureg: capless 1.2 V regulator
.include noureg_loop.spice

.subckt noureg VIN VSS EN MODE VREF VOUT
XLOOP VIN VSS EN MODE VREF VOUT GATE GATE noureg_loop
.ends noureg
