CFOA two-tone IM3 of the Z current with X driven by a current
.include corner.inc
.include cells.inc
.param vcm=1.28

vsupply vdd 0 {vdd}
vcm cm 0 {vcm}

* two tones at 69 and 71 MHz, 0.71 mA peak together
ib1 ib1 0 20u
xu1 vdd 0 ib1 cm x1 z1 o1 vintu1 vintu1 cfoa_core
ia1 0 x1 sin(0 0.355m 69meg)
ib1t 0 x1 sin(0 0.355m 71meg)
vz1 z1 0 {vcm}
co1 o1 0 0.1p

* the same at 0.45 mA peak
ib2 ib2 0 20u
xu2 vdd 0 ib2 cm x2 z2 o2 vintu2 vintu2 cfoa_core
ia2 0 x2 sin(0 0.225m 69meg)
ib2t 0 x2 sin(0 0.225m 71meg)
vz2 z2 0 {vcm}
co2 o2 0 0.1p

.control
save i(vz1) i(vz2)
* the offset loop settles from the operating point, then one 1 us period is taken
tran 20p 1.6u 0.6u 20p
linearize
let t = time
let w67 = 2 * pi * 67e6 * t
let w69 = 2 * pi * 69e6 * t
let w71 = 2 * pi * 71e6 * t
let w73 = 2 * pi * 73e6 * t

* tone and product amplitudes of each Z current
let iz = i(vz1)
let a67 = sqrt(mean(iz * cos(w67))^2 + mean(iz * sin(w67))^2)
let a69 = sqrt(mean(iz * cos(w69))^2 + mean(iz * sin(w69))^2)
let a71 = sqrt(mean(iz * cos(w71))^2 + mean(iz * sin(w71))^2)
let a73 = sqrt(mean(iz * cos(w73))^2 + mean(iz * sin(w73))^2)
let im3_071_dbc = 20 * log10(max(a67, a73) / (0.5 * (a69 + a71)))
let tone_071_ma = 2e3 * 0.5 * (a69 + a71)
let iz = i(vz2)
let a67 = sqrt(mean(iz * cos(w67))^2 + mean(iz * sin(w67))^2)
let a69 = sqrt(mean(iz * cos(w69))^2 + mean(iz * sin(w69))^2)
let a71 = sqrt(mean(iz * cos(w71))^2 + mean(iz * sin(w71))^2)
let a73 = sqrt(mean(iz * cos(w73))^2 + mean(iz * sin(w73))^2)
let im3_045_dbc = 20 * log10(max(a67, a73) / (0.5 * (a69 + a71)))
let tone_045_ma = 2e3 * 0.5 * (a69 + a71)
print im3_071_dbc tone_071_ma im3_045_dbc tone_045_ma
.endc
.end
