trim_range: f0 at every trim code
.include spice/cfoa_core.spice
.include spice/wimtrimfilter.spice

* supply, reference and 200 ohm source
vdd vdd 0 {vdd}
iref vdd iref 20u
vemf emf 0 dc 1.28 ac 1
rsrc emf in 200

* load
cload out 0 2p

* trim pins through 1 kohm
vt0 d0 0 0
vt1 d1 0 0
vt2 d2 0 0
vt3 d3 0 0
rt0 d0 t0 1k
rt1 d1 t1 1k
rt2 d2 t2 1k
rt3 d3 t3 1k

xdut vdd 0 iref in out t0 t1 t2 t3 wimtrimfilter

.control
save v(out) v(emf) v(in) vdd
let f0 = vector(16)
let gain = vector(16)

* supply level for the trim pins
op
set run = $curplot
setplot const
let high = {$run}.vdd
destroy $run

* sweep every code, f0 where d|H|/df crosses zero
* alter keeps the last operating point as the start of the next one
let code = 0
while code < 16
  let level = high * (code % 2)
  alter vt0 dc = $&level
  let level = high * (floor(code / 2) % 2)
  alter vt1 dc = $&level
  let level = high * (floor(code / 4) % 2)
  alter vt2 dc = $&level
  let level = high * floor(code / 8)
  alter vt3 dc = $&level
  ac dec 2500 30e6 150e6
  let slope = deriv(db(v(out) / v(emf)))
  meas ac fpeak when slope=0 fall=1
  let pin = vecmax(db(v(out) / v(in)))
  set run = $curplot
  setplot const
  let f0[code] = {$run}.fpeak
  let gain[code] = {$run}.pin
  let fcode = f0[code]
  let gcode = gain[code]
  echo code $&code f0_hz $&fcode pin_peak_db $&gcode
  destroy $run
  let code = code + 1
end

* range and largest step against code 8
let step = 0
let k = 1
while k < 16
  let s = (f0[k] / f0[k - 1] - 1) * 100
  if s > step
    let step = s
  end
  let k = k + 1
end
let low = (f0[0] / f0[8] - 1) * 100
let top = (f0[15] / f0[8] - 1) * 100
echo low_pct = $&low
echo high_pct = $&top
echo step_pct = $&step

* pin peak gain at both ends and the mid code
let gain_low = gain[0]
let gain_mid = gain[8]
let gain_high = gain[15]
echo gain0_db = $&gain_low
echo gain8_db = $&gain_mid
echo gain15_db = $&gain_high
.endc
.end
