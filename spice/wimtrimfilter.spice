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
xr1 VDD VSS IN r1b TRIM0 TRIM1 TRIM2 TRIM3 trim_series
xrq VDD VSS OUT x1 TRIM0 TRIM1 TRIM2 TRIM3 trim_series
* R1 extra, 400 ohm: the follower gains and the phase lead raise the pin gain, so R1 sits above Rq for 0 dB
xrx r1b x1 VSS rppd w=4e-6 l=5.903e-6 b=0

* feedback resistor, 286 ohm at code 8, conductance rises with code
xrb VDD VSS OUT x2 TRIM0 TRIM1 TRIM2 TRIM3 trim_shunt

* C1, 8.43 pF in four plates: f0 at code 8 is 70 MHz at tt with the core's follower gains
xc1a c1 VSS cap_cmim w=37.43e-6 l=37.43e-6
xc1b c1 VSS cap_cmim w=37.43e-6 l=37.43e-6
xc1c c1 VSS cap_cmim w=37.43e-6 l=37.43e-6
xc1d c1 VSS cap_cmim w=37.43e-6 l=37.43e-6
* C2, 1.98 pF in two plates, scaled with C1
xc2a c2 VSS cap_cmim w=25.63e-6 l=25.63e-6
xc2b c2 VSS cap_cmim w=25.63e-6 l=25.63e-6

* integrator leads, 117 and 225 ohm: w Rc C cancels most of the CFOA lag at 70 MHz, set for Q = 5 at tt
xrc1 z1 c1 VSS rppd w=4e-6 l=1.539e-6 b=0
xrc2 z2 c2 VSS rppd w=4e-6 l=3.198e-6 b=0

.ends wimtrimfilter
