refdiv_ss: reference divider ratio, current and soft-start time constant
.include ../cells/noureg_refdiv.spice

* 1.25 V reference through its 1 kOhm source, stepped at 1 us
VREF drive 0 pwl(0 0 1u 0 1.1u 1.25)
RSOURCE drive vref 1k
XDUT vref vrefd 0 noureg_refdiv

* input pair gate
CPAIR vrefd 0 20f

.control
set num_threads=1
tran 10n 120u
meas tran vref_end find v(vref) at=115u
meas tran vrefd_end find v(vrefd) at=115u
meas tran isource_end find i(vref) at=115u
let ratio = vrefd_end/vref_end
let idiv_ua = -1e6*isource_end
print ratio idiv_ua

* 63.2 % point, timed from the middle of the input edge
let target = 0.632*vrefd_end
meas tran t63 when v(vrefd)=$&target rise=1
let tau_us = 1e6*(t63 - 1.05u)
print tau_us
.endc
