resistor divider
v1 in 0 1.5
r1 in out 1k
r2 out 0 1k
.control
set num_threads=1
op
print v(out)
let idd_ua = -i(v1) * 1e6
print idd_ua
echo "ratio = 0.5"
dc v1 0 1 0.5
meas dc vmax max v(out)
.endc
.end
