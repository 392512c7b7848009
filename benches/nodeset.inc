* Normal operating point of the filter
* The filter also has a latched DC state, in which U1's X stage runs out of
* source current and the filter loop holds O2 and Z2 high. A cold operating
* point can land there, so every bench starts the solver from the normal state.
.nodeset v(out)={0.45*vdd} v(xdut.x1)={0.45*vdd} v(xdut.o2)={0.45*vdd}
.nodeset v(xdut.x2)={0.45*vdd} v(xdut.z1)={0.45*vdd} v(xdut.z2)={0.45*vdd}
.nodeset v(xdut.xu1.xamp.d)=0.95 v(xdut.xu2.xamp.d)=0.95
.nodeset v(xdut.xu1.xamp.do)=0.93 v(xdut.xu2.xamp.do)=0.93
.nodeset v(xdut.xu1.vint)={0.38*vdd} v(xdut.xu2.vint)={0.38*vdd}
