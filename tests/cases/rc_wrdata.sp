rc_wrdata: a small RC step written with wrdata, the format that boathook.measure.read_wrdata reads
* Source of tests/cases/rc_wrdata.txt. Run from a folder holding a .spiceinit (one thread):
*   ngspice -b /work/main/tests/cases/rc_wrdata.sp
* and copy rc_wrdata.txt into tests/cases/. tau = 1 kOhm * 1 pF = 1 ns.
vin in 0 pwl(0 0 10p 1)
r1 in out 1k
c1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
tran 0.5n 3n 0 0.5n
wrdata rc_wrdata.txt v(in) v(out) i(vin)
.endc
.end
