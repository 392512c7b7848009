out_buf gain, phase and supply rejection at 70 MHz
.include corner.inc
.include build/xschem/out_buf.spice

* supply with a ripple input, 20 uA bias sink standing in for the bias block
vdd vdd 0 dc {vdd} ac 0
iib ib 0 20u
vin in 0 dc 1.28 ac 1
cload out 0 2p
xbuf vdd 0 ib in out out_buf

.control
op
let idd_ua = -1e6 * i(vdd)
let shift_mv = 1000 * (v(out) - v(in))
print idd_ua shift_mv

* gain and phase from IN
ac dec 50 1e6 1e9
meas ac gain_db find vdb(out) at=70e6
meas ac phase_rad find vp(out) at=70e6
let phase_deg = phase_rad * 180 / pi
print phase_deg

* rejection from VDD
alter vin acmag = 0
alter vdd acmag = 1
ac dec 50 1e6 1e9
meas ac vdd_to_out_db find vdb(out) at=70e6
.endc
.end
