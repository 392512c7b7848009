wimtrimfilter supply power at code 8
.include spice/cfoa_core.spice
.include spice/wimtrimfilter.spice

* supply, reference and source; IREF is drawn from the supply node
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
tran 1n 2u

* average the last microsecond, after the operating point has settled
let supply_power = -v(vdd) * i(vsupply)
meas tran power_average avg supply_power from=1u to=2u
let power_mw = 1000 * power_average
print power_mw
.endc
.end
