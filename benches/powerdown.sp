loubri power-down: supply current, wake-up, a short pulse, and PD held through the supply ramp
.include cells/loubri.sp
.param code = 31
.include benches/trim_pins.sp
* PD's high level for the pin's waveform, set in each case
.csparam vpd_high = {vdd}

* SUPPLY
* no initial conditions: every node starts at zero
Vdd VDD 0 pwl(0 0 10u {vdd})

XDUT VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PD VREF VREFBUF loubri
* the ADC's reference input
.param cload = 10p
CL VREFBUF 0 {cload}

* CASES
* wake, codes 0, 31 and 63: running by 100 us, PD high from 100 us to 1.1 ms, then 150 us awake
* pulse, code 31: running by 100 us, 1 us of PD high, then 150 us
* ramp, code 31: PD follows the supply up and stays high to 20 us, then 580 us: VREFBUF's settling
* to 0.01% after the timer's release follows CF onto VREF with RF*CF, about 320 us
* PD's edges 0.1 us, through the pin's 1 kohm
* KLU: the same figures as the default solver within its step noise, in less time
.option klu

.control
set num_threads=1
foreach c 0 31 63
  alterparam code = $c
  reset
  alter @vpd[pwl] = [ 0 0 100u 0 100.1u $&vpd_high 1100u $&vpd_high 1100.1u 0 ]
  tran 0.2u 1250u uic
  let ptat = v(xdut.b) - v(xdut.eqb)
  let dba = v(xdut.b) - v(xdut.a)
  let idd = -i(Vdd)
  let gate = v(xdut.gate)
  let pd = v(PD)
  let vdd = v(VDD)
  wrdata vref_wake{$c}.txt v(vref)
  wrdata vrefbuf_wake{$c}.txt v(vrefbuf) v(xdut.xfilt.hold) vdd
  wrdata window_wake{$c}.txt ptat dba idd
  wrdata pd_wake{$c}.txt pd gate vdd idd
  wrdata pins_wake{$c}.txt v(xdut.xtrim.t0) v(xdut.xtrim.t1) v(xdut.xtrim.t2) v(xdut.xtrim.t3) v(xdut.xtrim.t4) v(xdut.xtrim.t5) vdd
end
alterparam code = 31
reset
alter @vpd[pwl] = [ 0 0 100u 0 100.1u $&vpd_high 101u $&vpd_high 101.1u 0 ]
tran 0.2u 251u uic
let ptat = v(xdut.b) - v(xdut.eqb)
let dba = v(xdut.b) - v(xdut.a)
let idd = -i(Vdd)
let gate = v(xdut.gate)
let pd = v(PD)
let vdd = v(VDD)
wrdata vref_pulse.txt v(vref)
wrdata vrefbuf_pulse.txt v(vrefbuf) v(xdut.xfilt.hold) vdd
wrdata window_pulse.txt ptat dba idd
wrdata pd_pulse.txt pd gate vdd idd
wrdata pins_pulse.txt v(xdut.xtrim.t0) v(xdut.xtrim.t1) v(xdut.xtrim.t2) v(xdut.xtrim.t3) v(xdut.xtrim.t4) v(xdut.xtrim.t5) vdd
reset
alter @vpd[pwl] = [ 0 0 10u $&vpd_high 20u $&vpd_high 20.1u 0 ]
tran 0.2u 600u uic
let ptat = v(xdut.b) - v(xdut.eqb)
let dba = v(xdut.b) - v(xdut.a)
let idd = -i(Vdd)
let gate = v(xdut.gate)
let pd = v(PD)
let vdd = v(VDD)
wrdata vref_ramp.txt v(vref)
wrdata vrefbuf_ramp.txt v(vrefbuf) v(xdut.xfilt.hold) vdd
wrdata window_ramp.txt ptat dba idd
wrdata pd_ramp.txt pd gate vdd idd
wrdata pins_ramp.txt v(xdut.xtrim.t0) v(xdut.xtrim.t1) v(xdut.xtrim.t2) v(xdut.xtrim.t3) v(xdut.xtrim.t4) v(xdut.xtrim.t5) vdd
.endc
.end
