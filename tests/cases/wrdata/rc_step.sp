* RC step written by ngspice 45 wrdata
* Run as ngspice -b rc_step.sp in a folder that holds a .spiceinit with set num_threads=1;
* it writes rc_step.txt, kept as the fixture of the wrdata reader tests.
v1 a 0 pulse(0 1.8 1n 0.1n 0.1n 2n 5n)
r1 a y 1k
c1 y 0 1p
.control
set wr_singlescale
set wr_vecnames
tran 20p 6n 0 20p
wrdata rc_step.txt v(a) v(y) i(v1)
quit
.endc
.end
