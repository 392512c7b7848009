vcm_gen ratio, divider current and settling from a supply ramp
.include corner.inc
.include cells.inc

vsupply vdd 0 dc {vdd} pwl(0 0 0.2u {vdd})
xdut vdd 0 vcm vcm_gen

* VCM feeds only the gate of Y2, so a small cap stands in for that load
cgate vcm 0 0.2p

.control
op
let vcm_ratio = v(vcm) / v(vdd)
let divider_ua = -1e6 * i(vsupply)
print vcm_ratio divider_ua

* settle within 1 mV from a discharged start
tran 1n 2u 0 1n uic
let last = length(time) - 1
let final = v(vcm)[last]
let outside = abs(v(vcm) - final) gt 1m
let settle_us = 1e6 * vecmax(time * outside)
print settle_us
.endc
.end
