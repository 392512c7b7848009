* Bias stand-in for design runs only

* Ideal sinks in place of the bias block's outputs. IB3 feeds out_buf, IB4 vcm_gen.
.subckt bias VDD VSS IREF IB1 IB2 IB3 IB4
rref IREF VSS 50k
iout1 IB1 VSS 20u
iout2 IB2 VSS 20u
iout3 IB3 VSS 20u
iout4 IB4 VSS 20u
.ends bias
