fbdiv_ac: feedback divider ratio and tap flatness
.include ../cells/noureg_fbdiv.spice

* regulated output with AC on top
VSOURCE drive 0 1.2 ac 1
RSOURCE drive vout 1
XDUT vout vfb 0 noureg_fbdiv

* tap load: input pair gate, wire
CPAIR vfb 0 20f
CWIRE vfb 0 10f

.control
set num_threads=1
op
let ratio = v(vfb)/v(vout)
let idiv_ua = -1e6*i(vsource)
print ratio idiv_ua

ac dec 20 1k 100meg
let tap = v(vfb)/v(vout)
let gain = 100*(mag(tap)/mag(tap[0]) - 1)
let phase = 180/pi*ph(tap)
meas ac gain_err_20m_pct find gain at=20e6
meas ac phase_20m_deg find phase at=20e6
meas ac gain_err_max_pct max gain from=1e3 to=20e6
meas ac gain_err_min_pct min gain from=1e3 to=20e6
meas ac phase_max_deg max phase from=1e3 to=20e6
meas ac phase_min_deg min phase from=1e3 to=20e6
.endc
