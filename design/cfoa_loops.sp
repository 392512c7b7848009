CFOA local loop margins with the loads of U1 and U2
.include corner.inc
.include cells_probe.inc
.param vcm={0.45*vdd}

vsupply vdd 0 {vdd}
vcm cm 0 {vcm}

* U1: R1 with the source, Rq and switch capacitance on X, OUT loads on O
ib1 ib1 0 20u
xu1 vdd 0 ib1 cm x1 z1 o1 cfoa_core
r1 x1 cm 1337
rq x1 cm 1323
cx1 x1 0 0.2p
c1 z1 0 9.9p
rb1 o1 cm 336
cl1 o1 0 2p
* 1 H to VCM holds the DC point of each integrator
ldc1 z1 zdc1 1
vdc1 zdc1 0 {vcm}

* U2: Rb and switch capacitance on X, U1 input on O
ib2 ib2 0 20u
xu2 vdd 0 ib2 cm x2 z2 o2 cfoa_core
rb2 x2 cm 336
cx2 x2 0 0.2p
c2 z2 0 2.4p
cl2 o2 0 50f
ldc2 z2 zdc2 1
vdc2 zdc2 0 {vcm}

.control
* Tian injections, voltage then current, X loop then O loop, U1 then U2
alter v.xu1.xamp.vprobex acmag=1
ac dec 20 1meg 10g
alter v.xu1.xamp.vprobex acmag=0
alter i.xu1.xamp.iprobex acmag=1
ac dec 20 1meg 10g
alter i.xu1.xamp.iprobex acmag=0
alter v.xu1.xamp.vprobeo acmag=1
ac dec 20 1meg 10g
alter v.xu1.xamp.vprobeo acmag=0
alter i.xu1.xamp.iprobeo acmag=1
ac dec 20 1meg 10g
alter i.xu1.xamp.iprobeo acmag=0
alter v.xu2.xamp.vprobex acmag=1
ac dec 20 1meg 10g
alter v.xu2.xamp.vprobex acmag=0
alter i.xu2.xamp.iprobex acmag=1
ac dec 20 1meg 10g
alter i.xu2.xamp.iprobex acmag=0
alter v.xu2.xamp.vprobeo acmag=1
ac dec 20 1meg 10g
alter v.xu2.xamp.vprobeo acmag=0
alter i.xu2.xamp.iprobeo acmag=1
ac dec 20 1meg 10g

* combine each pair: T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = -ac1.xu1.xamp.d / ac1.xu1.xamp.dg
let ti = -ac2.v.xu1.xamp.vprobex#branch / (ac2.v.xu1.xamp.vprobex#branch + 1)
let tx1 = (tv * ti - 1) / (tv + ti + 2)
let tv = -ac3.xu1.xamp.do / ac3.xu1.xamp.dog
let ti = -ac4.v.xu1.xamp.vprobeo#branch / (ac4.v.xu1.xamp.vprobeo#branch + 1)
let to1 = (tv * ti - 1) / (tv + ti + 2)
let tv = -ac5.xu2.xamp.d / ac5.xu2.xamp.dg
let ti = -ac6.v.xu2.xamp.vprobex#branch / (ac6.v.xu2.xamp.vprobex#branch + 1)
let tx2 = (tv * ti - 1) / (tv + ti + 2)
let tv = -ac7.xu2.xamp.do / ac7.xu2.xamp.dog
let ti = -ac8.v.xu2.xamp.vprobeo#branch / (ac8.v.xu2.xamp.vprobeo#branch + 1)
let to2 = (tv * ti - 1) / (tv + ti + 2)
let gx1 = mag(tx1)
let px1 = 180 / pi * cph(tx1)
let go1 = mag(to1)
let po1 = 180 / pi * cph(to1)
let gx2 = mag(tx2)
let px2 = 180 / pi * cph(tx2)
let go2 = mag(to2)
let po2 = 180 / pi * cph(to2)

* unity-gain frequency, margin folded into -180 to 180 deg, loop gain at 70 MHz
meas ac fx1 when gx1 = 1 fall = 1
meas ac qx1 find px1 when gx1 = 1 fall = 1
meas ac fo1 when go1 = 1 fall = 1
meas ac qo1 find po1 when go1 = 1 fall = 1
meas ac fx2 when gx2 = 1 fall = 1
meas ac qx2 find px2 when gx2 = 1 fall = 1
meas ac fo2 when go2 = 1 fall = 1
meas ac qo2 find po2 when go2 = 1 fall = 1
meas ac tx1_70 find gx1 at = 70e6
meas ac to1_70 find go1 at = 70e6
let u1_x_pm_deg = 180 + qx1 - 360 * floor((360 + qx1) / 360)
let u1_x_ugf_mhz = fx1 / 1e6
let u1_o_pm_deg = 180 + qo1 - 360 * floor((360 + qo1) / 360)
let u1_o_ugf_mhz = fo1 / 1e6
let u2_x_pm_deg = 180 + qx2 - 360 * floor((360 + qx2) / 360)
let u2_x_ugf_mhz = fx2 / 1e6
let u2_o_pm_deg = 180 + qo2 - 360 * floor((360 + qo2) / 360)
let u2_o_ugf_mhz = fo2 / 1e6
print u1_x_pm_deg
print u1_x_ugf_mhz
print u1_o_pm_deg
print u1_o_ugf_mhz
print u2_x_pm_deg
print u2_x_ugf_mhz
print u2_o_pm_deg
print u2_o_ugf_mhz
print tx1_70
print to1_70
.endc
.end
