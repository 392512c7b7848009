CFOA noise at 70 MHz
.include corner.inc
.include cells.inc
.param vcm=1.28

vsupply vdd 0 {vdd}
vcm cm 0 dc {vcm} ac 1

* en: X nearly open, Z held
ib1 ib1 0 20u
xu1 vdd 0 ib1 cm x1 z1 o1 vintu1 vintu1 cfoa_core
rx1 x1 cm 1meg noisy=0
vz1 z1 0 {vcm}
co1 o1 0 0.1p

* iz: X nearly open, Z short-circuit current through 1 ohm
ib2 ib2 0 20u
xu2 vdd 0 ib2 cm x2 z2 o2 vintu2 vintu2 cfoa_core
rx2 x2 cm 1meg noisy=0
rz2 z2 zs2 1 noisy=0
vzs2 zs2 0 {vcm}
co2 o2 0 0.1p

* eo: Z held by the same node as Y, O into Rq, Rb and out_buf
ib3 ib3 0 20u
xu3 vdd 0 ib3 cm x3 cm o3 vintu3 vintu3 cfoa_core
rx3 x3 cm 750 noisy=0
rq3 o3 cm 2k noisy=0
rb3 o3 cm 600 noisy=0
cb3 o3 0 0.3p

.control
noise v(x1) vcm lin 1 70meg 70meg
noise v(z2, zs2) vcm lin 1 70meg 70meg
noise v(o3) vcm lin 1 70meg 70meg
* eo refers the output noise through the loaded O/Z gain
ac lin 1 70meg 70meg
let gain_o = mag(v(o3))
let en_nv = 1e9 * noise1.onoise_spectrum
let iz_pa = 1e12 * noise2.onoise_spectrum
let eo_nv = 1e9 * noise3.onoise_spectrum / gain_o
print en_nv
print iz_pa
print eo_nv
.endc
.end
