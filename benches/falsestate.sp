loubri escape from false states
.include cells/loubri.sp
.param code = 31
.include benches/trim_pins.sp

* CASES
* 1 resistor-only state, 2 GATE held low, 3 a 1 ms supply ramp
.param case = 1
.param ramp = {case == 3 ? 1m : 1n}
.param v_core = {case == 1 ? 0.45 : 0}
.param v_gate = {case == 1 ? vdd - 0.6 : 0}

* SUPPLY
Vdd VDD 0 pwl(0 0 {ramp} {vdd})

XDUT VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VREF loubri
* follow-on buffer input
CL VREF 0 0.5p

* START STATE
.ic v(xdut.a)={v_core} v(xdut.b)={v_core} v(xdut.eqb)={v_core} v(xdut.e1)={v_core} v(xdut.gate)={v_gate} v(vref)={v_core}

.control
set num_threads=1
foreach c 1 2 3
  alterparam case = $c
  reset
  if $c = 3
    tran 0.5u 1.2m uic
  else
    tran 0.05u 150u uic
  end
  wrdata vref_{$c}.txt v(vref)
  let ptat = v(xdut.b) - v(xdut.eqb)
  let dba = v(xdut.b) - v(xdut.a)
  let idd = -i(Vdd)
  wrdata window_{$c}.txt ptat dba idd
end
.endc
.end
