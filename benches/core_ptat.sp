loubri core alone, PTAT voltage across RP
.include cells/loubri_core.sp

* SUPPLY
Vdd VDD 0 {vdd}

* LOOP
* ideal stand-in for the op-amp: + at B, - at A, GATE through 10 kohm
* rests at 0 V, so the zero and resistor-only states are no equilibria
Bloop gx 0 V = min(max(1e5*(v(B) - v(A)), 0), {vdd})
Rloop gx GATE 10k
.nodeset v(GATE)=0.8 v(gx)=0.8

* CODE 31
* bits 0 to 4 steered into E1, bit 5 to ground, through the trim switches' 1 kohm
Rdk0 DK0 E1 1k
Rdk1 DK1 E1 1k
Rdk2 DK2 E1 1k
Rdk3 DK3 E1 1k
Rdk4 DK4 E1 1k
Rdk5 DK5 0 1k

* bias output into a diode-level source, follow-on buffer on VREF
Vib IB 0 0.6
CL VREF 0 0.5p

XDUT VDD 0 GATE A B EQB E1 VREF IB IBUF DK0 DK1 DK2 DK3 DK4 DK5 loubri_core

* thermal voltage at the run's temperature
Bvt vt 0 V = 8.617333e-5*(temper + 273.15)

.control
set num_threads=1
op
let ptat_mv = (v(B) - v(EQB))*1e3
let ptat_ln = (v(B) - v(EQB))/v(vt)
let vref_v = v(VREF)
let gate_v = v(GATE)
let ib_ua = i(Vib)*1e6
print ptat_mv ptat_ln vref_v gate_v ib_ua
.endc
.end
