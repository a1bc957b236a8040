loubri start-up from a 10 us supply ramp
.include cells/loubri.sp
.param code = 31
.include benches/trim_pins.sp

* SUPPLY
* no initial conditions: every node starts at zero
Vdd VDD 0 pwl(0 0 10u {vdd})

XDUT VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VREF loubri
* follow-on buffer input
CL VREF 0 0.5p

.control
set num_threads=1
tran 0.05u 150u uic
wrdata vref.txt v(vref)
let ptat = v(xdut.b) - v(xdut.eqb)
let dba = v(xdut.b) - v(xdut.a)
let idd = -i(Vdd)
wrdata window.txt ptat dba idd
.endc
.end
