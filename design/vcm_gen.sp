vcm_gen level, supply sensitivity and settling from a supply ramp
.include corner.inc
.include cells.inc

vsupply vdd 0 dc {vdd} pwl(0 0 0.2u {vdd})
iref vdd iref dc 20u pwl(0 0 0.2u 20u)
xbias vdd 0 iref ib1 ib2 ib3 ib4 bias
xdut vdd 0 ib4 vcm vcm_gen

* load the other bias outputs as the cores do
xload1 ib1 ib1 vdd vdd sg13_hv_pmos w=8u l=1u ng=1
xload2 ib2 ib2 vdd vdd sg13_hv_pmos w=8u l=1u ng=1
xload3 ib3 ib3 vdd vdd sg13_hv_pmos w=8u l=1u ng=1

* VCM feeds only the gate of Y2, so a small cap stands in for that load
cgate vcm 0 0.2p

.control
op
let vcm_v = v(vcm)
let supply_ua = -1e6 * i(vsupply)
print vcm_v supply_ua

* change of VCM from 3.0 to 3.6 V
dc vsupply 3.0 3.6 0.6
let vcm_shift_mv = 1000 * (v(vcm)[1] - v(vcm)[0])
print vcm_shift_mv

* settle within 1 mV from a discharged start
tran 1n 4u 0 1n uic
let last = length(time) - 1
let final = v(vcm)[last]
let outside = abs(v(vcm) - final) gt 1m
let settle_us = 1e6 * vecmax(time * outside)
print settle_us
.endc
.end
