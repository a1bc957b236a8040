loubri supply current
.include cells/loubri.sp
.param code = 31
.include benches/trim_pins.sp

* SUPPLY
* 10 us ramp from zero, then settle
Vdd VDD 0 pwl(0 0 10u {vdd})

XDUT VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PD VREF VREFBUF loubri
* the ADC's reference input, no DC load: its current is the ADC's
CL VREFBUF 0 10p

* KLU: the same figures as the default solver within its step noise, in less time
.option klu

.control
set num_threads=1
tran 0.2u 300u uic
meas tran isupply avg i(Vdd) from=280u to=300u
let idd_ua = -isupply*1e6
print idd_ua
let ptat = v(xdut.b) - v(xdut.eqb)
let dba = v(xdut.b) - v(xdut.a)
let idd = -i(Vdd)
wrdata window.txt ptat dba idd
.endc
.end
