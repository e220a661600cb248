rc charge from zero for the wrdata reader test
* rc_wrdata.txt in this folder was written by this deck: cd tests/cases && ngspice -b rc_wrdata.sp
* v(out) = 1 - exp(-t/1n), i(v1) = -exp(-t/1n)/1k
v1 in 0 dc 1
r1 in out 1k
c1 out 0 1p ic=0
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 5n 0 20p uic
wrdata rc_wrdata.txt v(out) i(v1)
.endc
.end
