rc step for the table reader
vin in 0 pulse(0 1 1n 100p 100p 20n 40n)
r1 in out 1k
c1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 10p 12n 0 10p
wrdata rc_step.txt v(in) V(OUT) i(vin)
quit
.endc
.end
