pass_iv: pass device current against gate voltage
.include ../cells/noureg_pass.spice

* supply, regulated output, gate drive
VIN vin 0 {vdd}
VOUT vout 0 1.2
VGATE drive 0 0.3 ac 1
RGATE drive gate 1k
XDUT vin gate vout noureg_pass

.control
set num_threads=1
dc VGATE 0 2.7 1m
meas dc ipass_g03 find i(vout) at=0.3
meas dc vgate_15ma find v(gate) when i(vout)=15m
meas dc vgate_40ua find v(gate) when i(vout)=40u
let ipass_g03_ma = ipass_g03*1e3
print ipass_g03_ma

* small signal at 15 mA, output held
alter VGATE dc = $&vgate_15ma
ac lin 1 1meg 1meg
let gm_15ma_ms = -1e3*real(i(vout)/v(gate))
let cgate_15ma_pf = 1e12*imag(-i(vgate)/v(gate))/(2*pi*1meg)
print gm_15ma_ms cgate_15ma_pf

* fully on, 200 mV across
alter VGATE dc = 0
dc VOUT 0.5 2.7 10m
let vin_level = v(vin)[0]
let vout_test = vin_level - 0.2
meas dc ion_200mv find i(vout) at=$&vout_test
let ron_200mv_ohm = 0.2/ion_200mv
print ron_200mv_ohm
.endc
