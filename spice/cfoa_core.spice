* CFOA core with offset loop

* The offset loop closes outside the core (VINT to VCTL), so that its gain can
* be measured on the extracted core.
.subckt cfoa_core VDD VSS IB Y X Z O VINT VCTL
xamp VDD VSS IB Y X Z O vnr vcp vcn vbn cfoa
xcomp VDD VSS IB vbn Y vnr vcp vcn VINT VCTL offset_comp
.ends cfoa_core
