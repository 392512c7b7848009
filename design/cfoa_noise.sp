CFOA noise at 70 MHz
.include corner.inc
.include cells.inc
.param vcm={0.45*vdd}

vsupply vdd 0 {vdd}
vcm cm 0 dc {vcm} ac 1

* X nearly open for the voltage noise, Z held through 1 ohm for the current noise
ib ib 0 20u
xu vdd 0 ib cm x z o cfoa_core
rx x cm 1meg noisy=0
cx x 0 0.2p
rz z zs 1 noisy=0
vzs zs 0 {vcm}
co o 0 50f

.control
* voltage noise at X, then current noise out of Z
noise v(x) vcm lin 1 70meg 70meg
noise v(z, zs) vcm lin 1 70meg 70meg
let en_nv = 1e9 * noise1.onoise_spectrum
let in_pa = 1e12 * noise2.onoise_spectrum
print en_nv
print in_pa
.endc
.end
