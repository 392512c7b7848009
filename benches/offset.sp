wimtrimfilter CFOA offsets at code 8
.include spice/cfoa_core.spice
.include spice/wimtrimfilter.spice

* supply, reference and source
vsupply vdd 0 {vdd}
iref vdd iref 20u
vemf emf 0 1.28
rsource emf in 200
cload out 0 2p
xdut vdd 0 iref in out t0 t1 t2 t3 wimtrimfilter

* trim pins at code 8
vtrim0 drive0 0 0
rtrim0 drive0 t0 1k
vtrim1 drive1 0 0
rtrim1 drive1 t1 1k
vtrim2 drive2 0 0
rtrim2 drive2 t2 1k
vtrim3 drive3 0 {vdd}
rtrim3 drive3 t3 1k

.control
op

* Y minus X of each CFOA, in mV
let vos1_mv = 1000 * (v(xdut.o2) - v(xdut.x1))
let vos2_mv = 1000 * (v(xdut.vcm) - v(xdut.x2))
print vos1_mv
print vos2_mv
.endc
.end
