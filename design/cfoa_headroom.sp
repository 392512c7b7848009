CFOA headroom with Y at VCM +/- 0.25 V and 0.71 mA at X
.include corner.inc
.include cells.inc
.param vcm=1.28 dy=0 ix=0

vsupply vdd 0 {vdd}
ib ib 0 20u
vy y 0 {vcm+dy}
xu vdd 0 ib y x z o vint vint cfoa_core
* ix flows out of X, so a negative value pushes current into X
ixl x 0 {ix}
vz z 0 {vcm+dy}
* O carries the same peak current as X, as U1 does into Rq and Rb
iol o 0 {ix}
cl o 0 0.3p

.control
foreach shift -0.25 0 0.25
  foreach load -0.71m 0 0.71m
    alterparam dy = $shift
    alterparam ix = $load
    reset
    op
    echo case dy=$shift ix=$load
    let x_minus_y_mv = 1000 * (v(x) - v(y))
    let o_minus_z_mv = 1000 * (v(o) - v(z))
    let z_current_ua = -1e6 * i(vz)
    echo margin x_minus_y_mv $&x_minus_y_mv
    echo margin o_minus_z_mv $&o_minus_z_mv
    echo margin z_current_ua $&z_current_ua
* device margins, Vds - Vdsat in volts
  end
end
.endc
.end
