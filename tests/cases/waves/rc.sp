* rc.sp   Generator of rc_named.txt and rc_pairs.txt
* ============================================================================
* Run from this folder: ngspice -b rc.sp. A 1 GHz sine of 1 V into an RC of
* 1 ns, written in both wrdata layouts.
* ============================================================================
V1 a 0 sin(0 1 1e9)
R1 a b 1k
C1 b 0 1p
.control
set num_threads=1
tran 10p 3n
set wr_singlescale
set wr_vecnames
wrdata rc_named.txt v(a) v(b)
unset wr_singlescale
unset wr_vecnames
wrdata rc_pairs.txt v(a) v(b)
.endc
.end
