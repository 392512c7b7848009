* wimtrimfilter top

.subckt wimtrimfilter VDD VSS IREF IN OUT TRIM0 TRIM1 TRIM2 TRIM3

* bias and common-mode reference
xbias VDD VSS IREF ib1 ib2 bias
xvcm VDD VSS vcm vcm_gen

* lossy summing integrator
xu1 VDD VSS ib1 o2 x1 z1 OUT cfoa_core
* inverting integrator
xu2 VDD VSS ib2 vcm x2 z2 o2 cfoa_core

* input and damping resistors, 1037 ohm at code 8, two matched banks with their switches away from x1
xr1 VDD VSS IN x1 TRIM0 TRIM1 TRIM2 TRIM3 trim_series
xrq VDD VSS OUT qb TRIM0 TRIM1 TRIM2 TRIM3 trim_series
* Rq extra, 235 ohm: Ro1 and the X1 load cost gain, so Rq sits above R1 for 0 dB
xrx qb x1 VSS rppd w=4e-6 l=3.358e-6 b=0

* feedback resistor, 286 ohm at code 8, conductance rises with code
xrb VDD VSS OUT x2 TRIM0 TRIM1 TRIM2 TRIM3 trim_shunt

* C1, 9.80 pF in four plates: 10.0 pF at Z1 with Cz1
xc1a z1 VSS cap_cmim w=40.36e-6 l=40.36e-6
xc1b z1 VSS cap_cmim w=40.36e-6 l=40.36e-6
xc1c z1 VSS cap_cmim w=40.36e-6 l=40.36e-6
xc1d z1 VSS cap_cmim w=40.36e-6 l=40.36e-6
* C2, 2.30 pF in two plates: 2.5 pF at Z2 with Cz2
xc2a z2 VSS cap_cmim w=27.64e-6 l=27.64e-6
xc2b z2 VSS cap_cmim w=27.64e-6 l=27.64e-6

.ends wimtrimfilter
