Noureg output noise, an estimate from .noise
.include ../cells/noureg.spice

.param vdd=2.5 mode=1 iload=8m cext=0

* supply, reference and pin drives
* The bench's resistors make no noise, and VREFS is ideal, so the output noise is the macro's own
* and leaves out the chip's reference.
VSUP sup 0 {vdd}
RSUP sup vin 1 noisy=0
VREFS refsrc 0 DC 1.25 AC 1
RREF refsrc vref 1k noisy=0
EEN endrv 0 sup 0 1
REN endrv en 1k noisy=0
EMODE modedrv 0 sup 0 {mode}
RMODE modedrv mode 1k noisy=0

XDUT vin 0 en mode vref vout noureg

* bias core current
* XBIASREF is a copy of the core's reference device XMREF held at the voltage of VBS, so its drain
* current is the core current read from a net. A device probe inside the core would break once the
* core is simulated from its extracted layout, where devices are renumbered.
EBIAS biasref 0 xdut.xloop.xcore.vbs 0 1
XBIASREF biasref biasref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

ILOAD vout 0 {iload}
CEXT vout 0 {cext}

* poly resistor check
* One unit of the dividers on its own, fed 1 uA, so that its noise can be held against 4kTR at the
* same temperature. TEMPERATURE reads the simulator's temperature in Celsius. The noise input
* sources need an AC value, or ngspice stops the analysis.
ITEST 0 rtest DC 1u AC 1
XRTEST rtest 0 0 sky130_fd_pr__res_high_po w=0.69 l=100
BTEMPERATURE temperature 0 V = temper

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* operating point fallback
* A failed operating point falls back to a 10 us transient, which ends inside the soft start. 300 us
* lets the loop settle, and a dead bias stays dead for the check below.
optran 1 1 1 100n 300u 0

* noise in V^2/Hz, so that a negative share stays negative instead of becoming nan
set sqrnoise

* solver
* KLU breaks .noise in ngspice, so the default sparse solver is asked for by name.
option sparse

save v(vout) i(ebias) v(rtest) v(temperature)
op
let ibias = -i(ebias)
wrdata noise_op.dat v(vout) ibias v(rtest) v(temperature)

* output noise, with each device's share
* The save list of the operating point would keep the noise vectors out. The last argument of noise
* asks for each device's share, which the integrated plot then holds too.
save all
noise v(vout) vrefs dec 40 10 1meg 1
setplot noise1
wrdata noise.dat onoise_spectrum
setplot noise2
wrdata noise_devices.dat all

noise v(rtest) itest dec 1 1k 10k
setplot noise3
wrdata noise_resistor.dat onoise_spectrum
.endc
