loubri escape from false states
.include cells/loubri.sp
.param code = 31
.include benches/trim_pins.sp

* BENCH TOP
* the top of cells/loubri.sp with the start-up cell on its own supply pin, so that a run can leave it out,
* and a bench offset at the op-amp's inverting input
.subckt loubri_bench VDD VSS VST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PD VREF VREFBUF
XCORE VDD VSS GATE A B EQB E1 VREF IB IBUF DK0 DK1 DK2 DK3 DK4 DK5 loubri_core
Vos A AN {vos}
XAMP VDD VSS B AN GATE IB PD loubri_opamp
XTRIM VDD VSS E1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 DK0 DK1 DK2 DK3 DK4 DK5 PD loubri_trim
XSTART VST VSS B EQB GATE PD S loubri_startup
XCOUT VREF VSS sky130_fd_pr__cap_mim_m3_1 w=80 l=80
XFILT VDD VSS VREF S PD IBUF INB VREFBUF loubri_filter
XBUF VDD VSS INB VREFBUF VREFBUF IBUF PD loubri_buffer
.ends loubri_bench

* CASES
* 1 resistor-only: GATE held where V(A) is 0.18 V under Q2's normal VBE, 0.62 V at -40 C
* 2 GATE held low: the high-current state
* 3 zero state after a 1 ms ramp: GATE held at VDD
* each released once the supply and the bias have settled
.param case = 1
* 1 leaves the start-up cell out: its supply pin stays at ground
.param nostart = 0
* offset that pushes GATE up: no mismatch seed holds the resistor-only state without the start-up cell,
* 5 mV holds it when cold at every corner; 20 times the op-amp's offset sigma budget
.param vos = 5m
.param ramp = {case == 3 ? 1m : 10u}
.param t_rel = {case == 3 ? 1.05m : 40u}
.param on1 = {case == 1 ? 1 : 0}
.param on2 = {case == 2 ? 1 : 0}
.param on3 = {case == 3 ? 1 : 0}

* SUPPLY
Vdd VDD 0 pwl(0 0 {ramp} {vdd})
Vst VST 0 pwl(0 0 {ramp} {vdd*(1 - nostart)})

XDUT VDD 0 VST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PD VREF VREFBUF loubri_bench
* the ADC's reference input
CL VREFBUF 0 10p

* HOLD CONTROL
* on until t_rel, off 0.1 us later
Ven EN 0 pwl(0 1 {t_rel} 1 {t_rel+0.1u} 0)
Vh1 H1 0 pwl(0 {vdd*(1-on1)} {t_rel} {vdd*(1-on1)} {t_rel+0.1u} {vdd})
Vh1b H1B 0 pwl(0 {vdd*on1} {t_rel} {vdd*on1} {t_rel+0.1u} 0)
Vh2 H2 0 pwl(0 {vdd*on2} {t_rel} {vdd*on2} {t_rel+0.1u} 0)
Vh3 H3 0 pwl(0 {vdd*(1-on3)} {t_rel} {vdd*(1-on3)} {t_rel+0.1u} {vdd})

* RESISTOR-ONLY LEVEL
* integrator that sets GATE for that V(A) at any corner, stopped at release
* 10 uS into 10 pF, held within the supply so that it does not wind up while the supply ramps
Bs1 0 SI1 I = {on1}*v(EN)*((v(SI1) <= 0 && v(xdut.a) < (0.62 - 1.7m*(temper + 40))) || (v(SI1) >= v(VDD) && v(xdut.a) > (0.62 - 1.7m*(temper + 40))) ? 0 : 1e-5*(v(xdut.a) - (0.62 - 1.7m*(temper + 40))))
Cs1 SI1 0 10p
Rs1 SI1 0 1G
* buffer
Bs2 SV1 0 V = max(0, min(v(VDD), v(SI1)))

* HOLDS
* resistor-only: GATE to the integrator through a transmission gate
XH1P SV1 H1 XDUT.GATE VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH1N SV1 H1B XDUT.GATE 0 sky130_fd_pr__nfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* GATE low: to ground
XH2 XDUT.GATE H2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* zero state: to the supply
XH3 VDD H3 XDUT.GATE VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* solver: KLU, under half the time at 125 C, where the zero state's ramp is slow
.option klu

* RUNS
* each state with the start-up cell to 100 us after release, then without it to 55 us after
.control
set num_threads=1
foreach n 0 1
  alterparam nostart = $n
  foreach c 1 2 3
    alterparam case = $c
    reset
    if $c = 3
      if $n = 0
        tran 0.5u 1.15m uic
      else
        tran 0.5u 1.105m uic
      end
    else
      if $n = 0
        tran 0.2u 140u uic
      else
        tran 0.2u 95u uic
      end
    end
    let ptat = v(xdut.b) - v(xdut.eqb)
    let dba = v(xdut.b) - v(xdut.a)
    let idd = -i(Vdd) - i(Vst)
    let vb = v(xdut.b)
    let en = v(EN)
    if $n = 0
      wrdata vref_{$c}.txt v(vref)
      wrdata window_{$c}.txt ptat dba idd
      wrdata held_{$c}.txt vb ptat idd en
    else
      wrdata nostart_{$c}.txt vb ptat idd en
    end
  end
end
.endc
.end
