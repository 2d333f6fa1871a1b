Thin-oxide netlist test
VSUP vdd 0 2.5
XDUT vdd 0 inp out top
