Low-pass of known noise, read through the noise bench
* R1 and C1: 4kT R1 / (1 + (f / fp)^2) at the output, fp = 1 / (2 pi R1 C1), 15.9 kHz
VREFS refsrc 0 DC 1.2 AC 1
R1 refsrc vout 100k
C1 vout 0 100p

* the poly resistor check, with a plain resistor standing in for the kit's
ITEST 0 rtest DC 1u AC 1
RTEST rtest 0 47.6k
BTEMPERATURE temperature 0 V = temper

.control
set wr_vecnames
set wr_singlescale
set sqrnoise
save v(vout) v(rtest) v(temperature)
op
let ibias = 0.8u + 0*v(vout)
wrdata noise_op.dat v(vout) ibias v(rtest) v(temperature)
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
