divider whose output never reaches the measured level
v1 in 0 1.5
r1 in out 1k
r2 out 0 1k
.control
set num_threads=1
dc v1 0 1 0.5
meas dc vcross when v(out)=5
.endc
.end
