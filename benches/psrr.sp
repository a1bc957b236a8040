loubri supply rejection
.include cells/loubri.sp
.param code = 31
.include benches/trim_pins.sp

* SUPPLY
Vdd VDD 0 dc {vdd} ac 1

XDUT VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PD VREF loubri
* follow-on buffer input
CL VREF 0 0.5p

.control
set num_threads=1
op
let ptat = v(xdut.b) - v(xdut.eqb)
let dba = v(xdut.b) - v(xdut.a)
let idd = -i(Vdd)
wrdata window.txt ptat dba idd
ac dec 20 1 10meg
let rejection = -db(v(vref))
wrdata rejection.txt rejection
meas ac rej_dc find rejection at=1
meas ac rej_100k find rejection at=100k
let psrr_dc_db = rej_dc
let psrr_100k_db = rej_100k
print psrr_dc_db psrr_100k_db
.endc
.end
