wimtrimfilter bias servo tracking and supply sensitivity

* drive the supply with a 1 V AC test signal
vsupply vdd 0 dc {vdd} ac 1
iref vdd iref 20u

* load the outputs with PMOS diodes, as the bias inputs of the cores
xload1 load1 load1 vdd vdd sg13_hv_pmos w=8u l=1u ng=1
xload3 load3 load3 vdd vdd sg13_hv_pmos w=8u l=1u ng=1

* Copy the IB1 and IB3 load diodes into a quiet node, as a core mirrors its bias.
* IB3's diode is bypassed to VDD with 1 pF.
xcopy1 copy1 load1 vdd vdd sg13_hv_pmos w=8u l=1u ng=1
vcopy1 copy1 0 dc 1.2
xcopy3 copy3 load3 vdd vdd sg13_hv_pmos w=8u l=1u ng=1
vcopy3 copy3 0 dc 1.2
xbypass3 vdd load3 cap_cmim w=26u l=26u
vsense1 load1 ib1 0
vsense3 load3 ib3 0

* hold IB2 at a fixed level, for the current source alone
vhold2 hold2 0 dc {vdd-1.1}
vsense2 hold2 ib2 0
xload4 ib4 ib4 vdd vdd sg13_hv_pmos w=32u l=4u ng=4
xdut vdd 0 iref ib1 ib2 ib3 ib4 bias

* copy the servo's gm reference
vrcopy rcopy 0 1
xrcopy rcopy 0 0 rppd w=0.5u l=33.5u b=0

.control
op

* compare the replica's conductance with the rppd
let gmn = @n.xdut.xmrn1.nsg13_hv_nmos[gm]
let gmp = @n.xdut.xmrp1.nsg13_hv_pmos[gm]
let replica_rn = 1 / (gmn + gmp)
let rg = -1 / i(vrcopy)
let rn_over_rg = replica_rn / rg
let ib_ua = 1e6 * i(vsense1)
print replica_rn rg rn_over_rg ib_ua

* take the DC supply sensitivity from 0.1 V either side
let ib0 = i(vsense1)
alter vsupply dc = {vdd} + 0.1
op
let ibhigh = i(vsense1)
alter vsupply dc = {vdd} - 0.1
op
let iblow = i(vsense1)
let dc_ppm_per_v = 1e6 * (op2.ibhigh - op3.iblow) / 0.2 / op1.ib0
print dc_ppm_per_v
alter vsupply dc = {vdd}

* take the AC supply sensitivity at 70 MHz
ac lin 1 70meg 70meg
let ac_pct_per_v = 100 * mag(i(vsense1)) / op1.ib0
let ac_source_pct_per_v = 100 * mag(i(vsense2)) / op1.ib0
let copy_pct_per_v = 100 * mag(i(vcopy1)) / op1.ib0
let bypassed_copy_pct_per_v = 100 * mag(i(vcopy3)) / op1.ib0
print ac_pct_per_v ac_source_pct_per_v copy_pct_per_v bypassed_copy_pct_per_v
.endc
.end
