CFOA start-up from a supply ramp, loaded as U1 and U2
.include corner.inc
.include cells.inc
.param vcm=1.28

* supply and VCM ramp together in 0.2 us, the loop capacitors start discharged
vsupply vdd 0 pwl(0 0 0.2u {vdd})
vcm cm 0 pwl(0 0 0.2u {vcm})

* U1 as in the filter: X into R1 and Rq, C1 on Z, Rq, Rb and out_buf on O
ib1 ib1 0 pwl(0 0 0.2u 20u)
xu1 vdd 0 ib1 cm x1 z1 o1 vintu1 vintu1 cfoa_core
r11 x1 cm 1.2k
rq1 x1 o1 2k
c11 z1 0 5.7p
rb1 o1 cm 600
cb1 o1 0 0.3p

* U2 as an integrator with a DC path from O to X
ib2 ib2 0 pwl(0 0 0.2u 20u)
xu2 vdd 0 ib2 cm x2 z2 o2 vintu2 vintu2 cfoa_core
rb2 x2 cm 600
c22 z2 0 2p
rf2 o2 x2 10k
co2 o2 0 0.1p

.control
save all @n.xu1.xamp.xmxn.nsg13_hv_nmos[ids] @n.xu2.xamp.xmxn.nsg13_hv_nmos[ids]
tran 2n 3u uic
let iq1 = 1e6 * @n.xu1.xamp.xmxn.nsg13_hv_nmos[ids]
let iq2 = 1e6 * @n.xu2.xamp.xmxn.nsg13_hv_nmos[ids]
meas tran iq_x1_ua find iq1 at=3u
meas tran iq_x2_ua find iq2 at=3u
* time after which X1 stays within 2 mV of its final value
meas tran vx1_end find v(x1) at=3u
let x1_err = abs(v(x1) - vx1_end)
meas tran settle_x1_us when x1_err=2m cross=last
meas tran vcm_v find v(cm) at=3u
meas tran vo1 find v(o1) at=3u
meas tran vx2 find v(x2) at=3u
meas tran vo2 find v(o2) at=3u
let x1_minus_y_mv = 1000 * (vx1_end - vcm_v)
let x2_minus_y_mv = 1000 * (vx2 - vcm_v)
let o1_minus_y_mv = 1000 * (vo1 - vcm_v)
let o2_minus_y_mv = 1000 * (vo2 - vcm_v)
let settle_x1_us = 1e6 * settle_x1_us
print iq_x1_ua iq_x2_ua x1_minus_y_mv o1_minus_y_mv x2_minus_y_mv o2_minus_y_mv settle_x1_us
.endc
.end
