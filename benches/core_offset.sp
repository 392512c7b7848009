wimtrimfilter core offset, one cfoa_core loaded as U1
.include spice/cfoa_core.spice

* supply and the core's own bias
vsupply vdd 0 {vdd}
iref vdd iref 20u
xbias vdd 0 iref ib ib2 ib3 bias
xload2 load2 load2 vdd vdd sg13_hv_pmos w=8u l=1u ng=1
xload3 load3 load3 vdd vdd sg13_hv_pmos w=8u l=1u ng=1
vsense2 load2 ib2 0
vsense3 load3 ib3 0

* Y at VCM through the output resistance of the driving follower
vcm vcm 0 {0.45*vdd}
rsource vcm y 200

* X as in the filter: R1 to the input at VCM and Rq to O
rinput vcm x 1k
rq o x 2k

* O loaded by Rb to the virtual ground at X2, and wiring
rb o vcm 600
cout o 0 300f

* Z with its integrating capacitor
cz z 0 8p

xdut vdd 0 ib y x z o cfoa_core

.control
op
let vos_mv = 1000 * (v(y) - v(x))
print vos_mv
.endc
.end
