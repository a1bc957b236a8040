loubri buffer: loop, supply rejection, load regulation
.include benches/buffer_bias.sp

* SUPPLY
* the ripple reaches the bias line too, as in the macro
Vdd VDD 0 dc {vdd} ac 0
Vpd PD 0 0
Vpdb PDB 0 {vdd}

* INPUT
* clean, as the filter's capacitor gives it in the run state
Vin IN 0 0.75

XBUF VDD 0 IN INN OUT IB PD loubri_buffer

* LOOP PROBE
* Tian's probe on the feedback wire, from OUT to the inverting input
Vprobe OUT INN dc 0 ac 0
Iprobe 0 INN dc 0 ac 0

* LOAD
* the ADC's reference input: 10 or 100 pF, 0 or 10 uA
CL OUT 0 10p
RL OUT 0 1e12

.option reltol=1e-5
.control
set num_threads=1
op
let vout = v(out)
let vin = v(in)
let idd = -i(Vdd)
wrdata op_0.txt vout vin idd
* 10 uA at 0.75 V
alter RL = 75k
op
let vout = v(out)
let vin = v(in)
let idd = -i(Vdd)
wrdata op_10.txt vout vin idd
alter RL = 1e12

* 10 PF
alter CL = 10p
alter Vprobe ac = 1
ac dec 20 10 1g
wrdata loop_voltage_10.txt v(inn) i(Vprobe)
alter Vprobe ac = 0
alter Iprobe ac = 1
ac dec 20 10 1g
wrdata loop_current_10.txt v(inn) i(Vprobe)
alter Iprobe ac = 0
alter Vdd ac = 1
ac dec 20 1 10meg
wrdata supply_10.txt v(out)
alter Vdd ac = 0

* 100 PF
alter CL = 100p
alter Vprobe ac = 1
ac dec 20 10 1g
wrdata loop_voltage_100.txt v(inn) i(Vprobe)
alter Vprobe ac = 0
alter Iprobe ac = 1
ac dec 20 10 1g
wrdata loop_current_100.txt v(inn) i(Vprobe)
alter Iprobe ac = 0
alter Vdd ac = 1
ac dec 20 1 10meg
wrdata supply_100.txt v(out)
.endc
.end
