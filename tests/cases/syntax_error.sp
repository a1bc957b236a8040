resistor with a surplus field
v1 in 0 1.5
r1 in out 1k 2k 3k
r2 out 0 1k
.control
set num_threads=1
op
print v(out)
.endc
.end
