wimtrimfilter offset loop gain of each CFOA at code 8
.include spice/cfoa_core.spice
.include benches/comp_loop_top.spice

* supply, reference and source
vsupply vdd 0 {vdd}
iref vdd iref 20u
vemf emf 0 1.28
rsource emf in 200
cload out 0 2p
xdut vdd 0 iref in out t0 t1 t2 t3 wimtrimfilter_loop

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
* voltage and current injection in U1, then in U2
alter v.xdut.vprobe1 acmag=1
ac dec 40 10k 100meg
alter v.xdut.vprobe1 acmag=0
alter i.xdut.iprobe1 acmag=1
ac dec 40 10k 100meg
alter i.xdut.iprobe1 acmag=0
alter v.xdut.vprobe2 acmag=1
ac dec 40 10k 100meg
alter v.xdut.vprobe2 acmag=0
alter i.xdut.iprobe2 acmag=1
ac dec 40 10k 100meg

* combine the two injections (Tian): T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv1 = -ac1.xdut.vint1 / ac1.xdut.vctl1
let ti1 = -ac2.v.xdut.vprobe1#branch / (ac2.v.xdut.vprobe1#branch + 1)
let loop1 = (tv1 * ti1 - 1) / (tv1 + ti1 + 2)
let tv2 = -ac3.xdut.vint2 / ac3.xdut.vctl2
let ti2 = -ac4.v.xdut.vprobe2#branch / (ac4.v.xdut.vprobe2#branch + 1)
let loop2 = (tv2 * ti2 - 1) / (tv2 + ti2 + 2)
let gain1 = mag(loop1)
let phase1 = 180 / pi * cph(loop1)
let gain2 = mag(loop2)
let phase2 = 180 / pi * cph(loop2)

* unity-gain frequency and phase margin
meas ac ugf1 when gain1 = 1 fall = 1
meas ac phase_u1 find phase1 when gain1 = 1 fall = 1
meas ac ugf2 when gain2 = 1 fall = 1
meas ac phase_u2 find phase2 when gain2 = 1 fall = 1
let pm_deg = 180 + phase_u1
let ugf_mhz = ugf1 / 1e6
print pm_deg
print ugf_mhz
* a failed measure keeps its old value, so U2 starts from no figure at all
unlet pm_deg ugf_mhz
let pm_deg = 180 + phase_u2
let ugf_mhz = ugf2 / 1e6
print pm_deg
print ugf_mhz
.endc
.end
