CFOA small-signal figures at 70 MHz in filter-like loads
.include corner.inc
.include cells.inc
.param vcm={0.45*vdd}

* supply and references
vsupply vdd 0 {vdd}
vcm cm 0 {vcm}

* A: X impedance and current transfer, X loaded by R1 parallel Rq
iba iba 0 20u
xa vdd 0 iba cm xa za oa cfoa_core
rla xa cm 570
cla xa 0 0.2p
ixa 0 xa dc 0 ac 1
vza za 0 {vcm}
coa oa 0 50f

* B: Z admittance, Rz and Cz
ibb ibb 0 20u
xb vdd 0 ibb cm xb zb ob cfoa_core
rlb xb cm 570
vzb zb 0 dc {vcm} ac 1
cob ob 0 50f

* C: output impedance into Rq, Rb and 2 pF
ibc ibc 0 20u
xc vdd 0 ibc cm xc zc oc cfoa_core
rlc xc cm 570
vzc zc 0 {vcm}
ioc 0 oc dc 0 ac 1
rloc oc cm 276
cloc oc 0 2p

* D: U2 integrator, Rb in, 2.4 pF at Z, U1 input as load
ibd ibd 0 20u
vind ind 0 dc {vcm} ac 1
rbd ind xd 336
xd vdd 0 ibd cm xd zd od cfoa_core
c2d zd 0 2.4p
cod od 0 50f
* 1 H to VCM holds the DC point of the integrator and is open at 70 MHz
ldcd zd zdcd 1
vdcd zdcd 0 {vcm}

* E: U1 integrator, driven at Y, R1 and Rq to ground, 9.9 pF at Z, OUT loads on O
ibe ibe 0 20u
vye ye 0 dc {vcm} ac 1
xe vdd 0 ibe ye xe ze oe cfoa_core
r1e xe cm 1137
rqe xe cm 1323
c1e ze 0 9.9p
rboe oe cm 336
cloe oe 0 2p
ldce ze zdce 1
vdce zdce 0 {vcm}

* F: X-node capacitance, Y driven, X unloaded
ibf ibf 0 20u
vyf yf 0 dc {vcm} ac 1
xf vdd 0 ibf yf xf zf of cfoa_core
rlf xf cm 1meg
vzf zf 0 {vcm}
cof of 0 50f

.control
op
ac lin 1 70meg 70meg
let w = 2 * pi * 70e6

* X impedance without its load, current gain into Z
let zx = v(xa)
let rn = 1 / (1 / zx - 1 / 570 - j(w) * 0.2p)
let ix = 1 - v(xa) / 570 - j(w) * 0.2p * v(xa)
let alpha = -i(vza) / ix
let rn_re = real(rn)
let rn_im = imag(rn)
let alpha_mag = mag(alpha)
let alpha_deg = 180 / pi * cph(alpha)

* Z admittance
let yz = -i(vzb)
let rz_kohm = 1e-3 / real(yz)
let cz_ff = 1e15 * imag(yz) / w

* output impedance without its load
let ro = 1 / (1 / v(oc) - 1 / 276 - j(w) * 2p)
let ro_re = real(ro)
let ro_im = imag(ro)

* integrator phase errors against an ideal +90 deg
let int2_deg = 180 / pi * cph(v(od) / v(ind)) - 90
let int1_deg = 180 / pi * cph(v(oe) / v(ye)) + 90
let int_sum_deg = int1_deg + int2_deg
* phase that U1's output impedance adds to the Rb current of U2
let rb_path_deg = -180 / pi * atan(ro_im / (336 + ro_re))

* X follows Y, and the X-node capacitance seen from Z
let kxy = mag(v(xf) / v(yf))
let kxy_deg = 180 / pi * cph(v(xf) / v(yf))
let cn_ff = -1e15 * imag(-i(vzf) / v(xf)) / w

print rn_re
print rn_im
print alpha_mag
print alpha_deg
print rz_kohm
print cz_ff
print ro_re
print ro_im
print kxy
print kxy_deg
print cn_ff
print int1_deg
print int2_deg
print int_sum_deg
print rb_path_deg
.endc
.end
