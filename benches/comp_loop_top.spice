* wimtrimfilter top with offset-loop probes
* written by design/bank_solver.py from design/bank_solution.json

.subckt wimtrimfilter_loop VDD VSS IREF IN OUT TRIM0 TRIM1 TRIM2 TRIM3

* bias and common-mode reference
xbias VDD VSS IREF ib1 ib2 ib3 ib4 bias
xvcm VDD VSS ib4 vcm vcm_gen

* lossy summing integrator
xu1 VDD VSS ib1 o2 x1 z1 o1 vint1 vctl1 cfoa_core
* inverting integrator
xu2 VDD VSS ib2 vcm x2 z2 o2 vint2 vctl2 cfoa_core

* input coupling capacitor, bottom plates at the pin: INC rests at X1's level,
* and so at VCM, whatever the source's DC level
xcina INC IN cap_cmim w=75e-6 l=75e-6
xcinb INC IN cap_cmim w=75e-6 l=75e-6
xcinc INC IN cap_cmim w=75e-6 l=75e-6
xcind INC IN cap_cmim w=75e-6 l=75e-6
xcine INC IN cap_cmim w=75e-6 l=75e-6
xcinf INC IN cap_cmim w=75e-6 l=75e-6
* input resistor, 3 banks in parallel with their switches at INC
xr1a VDD VSS INC x1 TRIM0 TRIM1 TRIM2 TRIM3 trim_series
xr1b VDD VSS INC x1 TRIM0 TRIM1 TRIM2 TRIM3 trim_series
xr1c VDD VSS INC x1 TRIM0 TRIM1 TRIM2 TRIM3 trim_series
* damping resistor, one bank matched to them with its switches at o1, and a fixed part at x1
xrq VDD VSS o1 rqf TRIM0 TRIM1 TRIM2 TRIM3 trim_series
* fixed part, 50 ohm: G for 0 dB at the pin with the core's gains and Ro1
xrf rqf x1 VSS rppd w=10e-6 l=1.655e-6 b=0

* feedback resistor, switches at x2
xrb VDD VSS o1 x2 TRIM0 TRIM1 TRIM2 TRIM3 trim_shunt

* C1, 3.24 pF: Q of 5 with Rq at code 8
xc1a z1 c1r cap_cmim w=32.79e-6 l=32.79e-6
xc1b z1 c1r cap_cmim w=32.79e-6 l=32.79e-6
* lead in series with C1, 194 ohm: tracks the cores' lag over the code
xrs1 c1r VSS VSS rppd w=4e-6 l=2.728e-6 b=0
* C2, 1.06 pF: f0 at the trim aim (71.2 MHz) at code 8
xc2a z2 VSS cap_cmim w=26.58e-6 l=26.58e-6

* loop breaks: voltage and current injection
vprobe1 vint1 vctl1 dc 0 ac 0
iprobe1 VSS vctl1 dc 0 ac 0
vprobe2 vint2 vctl2 dc 0 ac 0
iprobe2 VSS vctl2 dc 0 ac 0

* pin driver outside the loop
xob VDD VSS ib3 o1 OUT out_buf

.ends wimtrimfilter_loop
