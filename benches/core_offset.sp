wimtrimfilter core offset, one cfoa_core loaded as U1
.include spice/cfoa_core.spice

* feed the core's bias input with the bias block's 20 uA
vsupply vdd 0 {vdd}
ibias ib 0 20u

* hold Y at VCM through the output resistance of the driving follower
vcm vcm 0 1.28
rsource vcm y 200

* load X as in the filter, with R1 to the input at VCM and Rq to O
rinput vcm x 1k
rq o x 2k

* load O with Rb to the virtual ground at X2, and wiring
rb o vcm 600
cout o 0 300f

* give Z its integrating capacitor
cz z 0 8p

xdut vdd 0 ib y x z o vint vint cfoa_core

.control
op
let vos_mv = 1000 * (v(y) - v(x))
print vos_mv
.endc
.end
