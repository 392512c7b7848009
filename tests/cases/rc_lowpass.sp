RC lowpass for the wrdata reader
vin in 0 dc 0 ac 1
rseries in out 1k
cshunt out 0 1n

.control
set wr_singlescale
set wr_vecnames
ac dec 50 1k 10meg
wrdata rc_ac.txt v(out) v(in)
tran 10n 5u
wrdata rc_tran.txt v(out)
.endc
.end
