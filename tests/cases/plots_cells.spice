* The cells of bench noise
* cfoa_core, extracted by Magic
.subckt cfoa_core VDD VSS IB Y X Z O VINT VCTL
X1 X xamp_an xamp_dp X sg13_hv_pmos w=10u l=0.45u
.ends
