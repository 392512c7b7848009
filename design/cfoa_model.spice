* CCII macromodel of cfoa_core, for design runs only

* Ports match cfoa_core. The terminal laws are ideal controlled sources with
* the characterised Rn, Cn, Cz, Rz, Ro, follower gains and lags as parameters.
* IB, VINT and VCTL are left open, so the bias block sees no load from this model.
.param core_ax=0.9 core_rn=150 core_cn=0.2p core_az=1 core_tz=120p
.param core_cz=0.2p core_rz=300k core_ao=0.9 core_to=30p core_ro=150

.subckt cfoa_core VDD VSS IB Y X Z O VINT VCTL
* reference at the common-mode level
vref ref VSS 1.28

* X follows Y through Rn
ex xi ref Y ref {core_ax}
rn xi xs {core_rn}
vsense X xs 0
cn X VSS {core_cn}

* current into X flows into Z, after the mirror lag
fm VSS mz vsense 1
rm mz VSS 1
cm mz VSS {core_tz}
gz Z VSS mz VSS {core_az}
rz Z ref {core_rz}
cz Z VSS {core_cz}

* O follows Z through Ro, after the follower lag
ez oz ref Z ref 1
rlag oz ol 1
clag ol ref {core_to}
eo oi ref ol ref {core_ao}
ro oi O {core_ro}
.ends cfoa_core
