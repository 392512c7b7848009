wimtrimfilter bias gm servo loop margin and start-up

* ramp the supply and the reference together from zero in the transient
vsupply vdd 0 dc {vdd} pwl(0 0 0.2u {vdd})
iref vdd iref dc 20u pwl(0 0 0.2u 20u)

* load each output with a PMOS diode, as the bias input of a core
xload1 load1 load1 vdd vdd sg13_hv_pmos w=8u l=1u ng=1
xload2 load2 load2 vdd vdd sg13_hv_pmos w=8u l=1u ng=1
xload3 load3 load3 vdd vdd sg13_hv_pmos w=8u l=1u ng=1
vsense1 load1 ib1 0
vsense2 load2 ib2 0
vsense3 load3 ib3 0
* IB4 feeds the common-mode reference, a PMOS diode as in vcm_gen
xload4 ib4 ib4 vdd vdd sg13_hv_pmos w=32u l=4u ng=4
xdut vdd 0 iref ib1 ib2 ib3 ib4 bias

* Break the loop across the servo's RZ. A series voltage equals a current across
* the resistor, so the copy xrcopy gives RZ at this corner to scale the injection.
vrcopy rcopy 0 1
xrcopy rcopy 0 0 rppd w=0.5u l=5u b=0
ivolt xdut.pg xdut.pgo dc 0 ac 0
icurrent 0 xdut.pgo dc 0 ac 0

.control
op
let rz = -1 / i(vrcopy)
set rzval = $&rz
let ivolt_ac = 1 / rz
let ib_ua = 1e6 * i(vsense1)
print ib_ua

* inject a voltage, then a current (Tian)
alter ivolt acmag = $&ivolt_ac
ac dec 40 1k 1g
alter ivolt acmag = 0
alter icurrent acmag = 1
ac dec 40 1k 1g

* combine the two injections: T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = -ac1.v(xdut.pgo) / (ac1.v(xdut.pgo) - 1)
let iforward = (ac2.v(xdut.pgo) - ac2.v(xdut.pg)) / $rzval
let ti = (1 - iforward) / iforward
let loop = (tv * ti - 1) / (tv + ti + 2)
let gain = mag(loop)
let phase = 180 / pi * cph(loop)
meas ac ugf when gain = 1 fall = 1
meas ac phase_u find phase when gain = 1 fall = 1
let pm_deg = 180 + phase_u
let ugf_mhz = ugf / 1e6
print pm_deg
print ugf_mhz

* start up from a discharged circuit
tran 2n 10u 0 5n uic
let last = length(time) - 1
let final1 = i(vsense1)[last]
let final2 = i(vsense2)[last]
let final3 = i(vsense3)[last]
let out1 = abs(i(vsense1) - final1) gt 0.01 * abs(final1)
let out2 = abs(i(vsense2) - final2) gt 0.01 * abs(final2)
let out3 = abs(i(vsense3) - final3) gt 0.01 * abs(final3)
let start_us = 1e6 * vecmax(time * out1)
print start_us
let start_us = 1e6 * vecmax(time * out2)
print start_us
let start_us = 1e6 * vecmax(time * out3)
print start_us
.endc
.end
