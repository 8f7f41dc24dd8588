* 1 GHz sine into a 100 ps RC low-pass, written in every wrdata layout

v1 a 0 sin(0 1 1g)
r1 a b 1k
c1 b 0 0.1p

.control
set num_threads=1
set rndseed=1
tran 2p 5n 0 2p
wrdata tran_paired.txt v(a) v(b) i(v1)
set wr_singlescale
wrdata tran_single.txt v(a) v(b) i(v1)
set wr_vecnames
wrdata tran_names.txt v(a) v(b) i(v1)
unset wr_singlescale
wrdata tran_paired_names.txt v(a) v(b) i(v1)
.endc

.end
