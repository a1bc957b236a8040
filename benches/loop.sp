loubri op-amp loop, Tian's probe between the op-amp output and GATE
.include cells/loubri.sp
.param code = 0
.include benches/trim_pins.sp

* SUPPLY
Vdd VDD 0 {vdd}

* TOP, restated with the probe in the GATE line
XCORE VDD 0 GATE A B EQB E1 VREF IB DG0 DG1 DG2 DG3 DG4 DG5 loubri_core
XAMP VDD 0 B A GDRIVE IB loubri_opamp
XTRIM VDD 0 GATE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 DG0 DG1 DG2 DG3 DG4 DG5 loubri_trim
XSTART VDD 0 B EQB GATE loubri_startup
XCOUT VREF 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* follow-on buffer input
CL VREF 0 0.5p

* PROBE
Vprobe GDRIVE GATE dc 0 ac 1
Iprobe 0 GATE dc 0 ac 0

.control
set num_threads=1
foreach c 0 24 31 63
  alterparam code = $c
  reset
  op
  let ptat = v(b) - v(eqb)
  let dba = v(b) - v(a)
  let idd = -i(Vdd)
  wrdata window_{$c}.txt ptat dba idd
  alter Vprobe ac = 1
  alter Iprobe ac = 0
  ac dec 20 10 100meg
  wrdata voltage_{$c}.txt v(gate) i(Vprobe)
  alter Vprobe ac = 0
  alter Iprobe ac = 1
  ac dec 20 10 100meg
  wrdata current_{$c}.txt v(gate) i(Vprobe)
end
.endc
.end
