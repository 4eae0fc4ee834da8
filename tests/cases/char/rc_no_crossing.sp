* RC step whose output never reaches the delay threshold asked for
vin in 0 pwl(0 0 1n 0 1.001n 1)
r1 in out 1k
c1 out 0 1p
.tran 1p 10n
.meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=2.0 rise=1
.meas tran charge integ i(vin) from=0 to=10n
.end
