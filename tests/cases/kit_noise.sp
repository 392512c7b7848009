kit devices in .noise
.lib @MODELS@/cornerMOShv.lib mos_tt
.lib @MODELS@/cornerRES.lib res_typ
.temp 27

* rppd biased by a noiseless current
ibias 0 a dc 100u ac 1
xres a 0 0 rppd w=1u l=4u b=0 m=1

* common-source NMOS into a noiseless load
vdd vdd 0 3.3
vgate gate 0 dc 1.2 ac 1
rload vdd drain 2k noisy=0
xmos drain gate 0 0 sg13_hv_nmos w=10u l=0.45u ng=1 m=1

.control
pre_osdi @OSDI@/psp103.osdi
pre_osdi @OSDI@/r3_cmc.osdi
set wr_singlescale
set wr_vecnames
op
let resistance = v(a) / 100u
wrdata kit_noise_op.txt resistance
noise v(a) ibias lin 3 60meg 80meg
setplot noise1
wrdata kit_noise_res.txt onoise_spectrum
setplot const
noise v(drain) vgate lin 3 60meg 80meg
setplot noise3
wrdata kit_noise_mos.txt onoise_spectrum
.endc
.end
