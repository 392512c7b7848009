* CFOA core with offset loop

.subckt cfoa_core VDD VSS IB Y X Z O
xamp VDD VSS IB Y X Z O vnr vcp vcn vbn cfoa
xcomp VDD VSS IB vbn Y vnr vcp vcn vint vint offset_comp
.ends cfoa_core
