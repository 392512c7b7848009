wimtrimfilter offset settling after a supply ramp
.include spice/cfoa_core.spice
.include spice/wimtrimfilter.spice

* supply, source and trim pins ramp together in 0.2 us
vsupply vdd 0 pwl(0 0 0.2u {vdd})
iref vdd iref 20u
vemf emf 0 pwl(0 0 0.2u 1.28)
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
vtrim3 drive3 0 pwl(0 0 0.2u {vdd})
rtrim3 drive3 t3 1k

.control
set wr_singlescale
set wr_vecnames

* every capacitor starts discharged
tran 2n 4u uic

* Y minus X of each CFOA
let vos1 = v(xdut.o2) - v(xdut.x1)
let vos2 = v(xdut.vcm) - v(xdut.x2)
wrdata startup.txt vos1 vos2
.endc
.end
