loubri start-up from a 10 us supply ramp
.include cells/loubri.sp
.param code = 31
.include benches/trim_pins.sp

* SUPPLY
* no initial conditions: every node starts at zero
Vdd VDD 0 pwl(0 0 10u {vdd})

XDUT VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PD VREF VREFBUF loubri
* the ADC's reference input
.param cload = 10p
CL VREFBUF 0 {cload}

* CODES
* both ends of the trim range and the nominal code, one record each
* KLU: the same figures as the default solver within its step noise, in less time
.option klu

.control
set num_threads=1
foreach c 0 31 63
  alterparam code = $c
  reset
  tran 0.2u 150u uic
  wrdata vref_{$c}.txt v(vref)
  wrdata vrefbuf_{$c}.txt v(vrefbuf) v(xdut.xfilt.hold) v(VDD)
  let ptat = v(xdut.b) - v(xdut.eqb)
  let dba = v(xdut.b) - v(xdut.a)
  let idd = -i(Vdd)
  wrdata window_{$c}.txt ptat dba idd
  * MBIAS current as the drop across its 48 source units
  let vdd = v(VDD)
  let bias = v(VDD) - v(xdut.xcore.sbias)
  wrdata supply_{$c}.txt idd bias
  wrdata pins_{$c}.txt v(xdut.xtrim.t0) v(xdut.xtrim.t1) v(xdut.xtrim.t2) v(xdut.xtrim.t3) v(xdut.xtrim.t4) v(xdut.xtrim.t5) vdd
end
.endc
.end
