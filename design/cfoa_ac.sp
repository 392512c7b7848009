CFOA small-signal figures at 70 MHz in the loads of the filter
.include corner.inc
.include cells.inc
.param vcm=1.28

* supply and references
vsupply vdd 0 {vdd}
vcm cm 0 {vcm}

* U1: Y driven, X into R1 with the source and Rq, C1 at Z, O into Rq, Rb and out_buf
ib1 ib1 0 20u
vy1 y1 0 dc {vcm} ac 1
xu1 vdd 0 ib1 y1 x1 z1 o1 vintu1 vintu1 cfoa_core
vix1 x1 x1m 0
r11 x1m cm 1.2k
rq1 x1m cm 2k
viz1 z1 z1m 0
c11 z1m 0 5.7p
* 1 H to VCM holds the DC point of each integrator and is open at 70 MHz
ldc1 z1m zdc1 1
vdc1 zdc1 0 {vcm}
rqo1 o1 cm 2k
rbo1 o1 cm 600
cbo1 o1 0 0.3p

* U2: X driven through Rb, C2 at Z, O into the gate of Y1
ib2 ib2 0 20u
vs2 s2 0 dc {vcm} ac 1
rb2 s2 x2m 600
vix2 x2m x2 0
xu2 vdd 0 ib2 cm x2 z2 o2 vintu2 vintu2 cfoa_core
viz2 z2 z2m 0
c22 z2m 0 2p
ldc2 z2m zdc2 1
vdc2 zdc2 0 {vcm}
co2 o2 0 0.1p

* Rn: X driven by a current, Y and Z held
ib3 ib3 0 20u
xu3 vdd 0 ib3 cm x3 z3 o3 vintu3 vintu3 cfoa_core
ix3 0 x3 dc 0 ac 1
vz3 z3 0 {vcm}
co3 o3 0 0.1p

* Ro: O driven by a current, Z held
ib4 ib4 0 20u
xu4 vdd 0 ib4 cm x4 z4 o4 vintu4 vintu4 cfoa_core
rx4 x4 cm 750
vz4 z4 0 {vcm}
io4 0 o4 dc 0 ac 1

* Rz and Cz: Z driven, X loaded as in U1
ib5 ib5 0 20u
xu5 vdd 0 ib5 cm x5 z5 o5 vintu5 vintu5 cfoa_core
rx5 x5 cm 750
vz5 z5 0 dc {vcm} ac 1
co5 o5 0 0.1p

* Cn: Y driven, X open, Z held
ib6 ib6 0 20u
vy6 y6 0 dc {vcm} ac 1
xu6 vdd 0 ib6 y6 x6 z6 o6 vintu6 vintu6 cfoa_core
vz6 z6 0 {vcm}
co6 o6 0 0.1p

* rppd reference for the tracking of Rn and Ro
xrppd rp 0 0 rppd w=0.5u l=4u b=0 m=1
ipp 0 rp dc 0 ac 1

.control
op
let iq_x1_ua = 1e6 * @n.xu1.xamp.xmxn.nsg13_hv_nmos[ids]
let iq_o1_ua = 1e6 * @n.xu1.xamp.xmon.nsg13_hv_nmos[ids]
let idd_ma = -1e3 * i(vsupply) / 6
print iq_x1_ua iq_o1_ua idd_ma
ac lin 1 70meg 70meg
let w = 2 * pi * 70e6
let deg = 180 / pi

* U1 elements
let vx_vy = v(x1) / v(y1)
let iz_ix1 = i(viz1) / i(vix1)
let o_z1 = v(o1) / v(z1)
let u1_vxvy_mag = mag(vx_vy)
let u1_vxvy_deg = deg * cph(vx_vy)
let u1_izix_mag = mag(iz_ix1)
let u1_izix_deg = deg * cph(iz_ix1)
let u1_oz_mag = mag(o_z1)
let u1_oz_deg = deg * cph(o_z1)

* U2 elements: X current against the ideal Vs / Rb
let ix2 = i(vix2)
let rb_path = ix2 * 600 / v(s2)
let iz_ix2 = -i(viz2) / ix2
let o_z2 = v(o2) / v(z2)
let u2_rb_mag = mag(rb_path)
let u2_rb_deg = deg * cph(rb_path)
let u2_izix_mag = mag(iz_ix2)
let u2_izix_deg = deg * cph(iz_ix2)
let u2_oz_mag = mag(o_z2)
let u2_oz_deg = deg * cph(o_z2)
let lag_sum_deg = u1_vxvy_deg + u1_izix_deg + u1_oz_deg + u2_rb_deg + u2_izix_deg + u2_oz_deg

* terminal figures
let rn = v(x3)
let rn_re = real(rn)
let rn_im = imag(rn)
let ro = v(o4)
let ro_re = real(ro)
let ro_im = imag(ro)
let yz = -i(vz5)
let rz_kohm = 1e-3 / real(yz)
let cz_ff = 1e15 * imag(yz) / w
let cn_ff = 1e15 * imag(-i(vz6) / v(x6)) / w
let rppd_ohm = real(v(rp))
let rn_rppd = rn_re / rppd_ohm
let ro_rppd = ro_re / rppd_ohm

print u1_vxvy_mag u1_vxvy_deg u1_izix_mag u1_izix_deg u1_oz_mag u1_oz_deg
print u2_rb_mag u2_rb_deg u2_izix_mag u2_izix_deg u2_oz_mag u2_oz_deg
print lag_sum_deg
print rn_re rn_im ro_re ro_im rz_kohm cz_ff cn_ff rppd_ohm rn_rppd ro_rppd
.endc
.end
