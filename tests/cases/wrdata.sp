rc low-pass written with wrdata
v1 in 0 dc 1 ac 1
r1 in out 1k
c1 out 0 1u
.control
set num_threads=1
dc v1 0 1 0.25
wrdata sweep.dat v(out) v(in)
ac dec 2 10 1k
wrdata response.dat v(out)
.endc
.end
