loubri VREFBUF under the ADC's charge kicks
.include cells/loubri.sp
.param code = 31
.include benches/trim_pins.sp

* SUPPLY
Vdd VDD 0 {vdd}

XDUT VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PD VREF VREFBUF loubri
* the ADC's reference input: 10 or 100 pF
CL VREFBUF 0 10p

* KICK
* 1 pF at 0 V switched onto VREFBUF for 200 ns every 10 us, 1 ns edges
* and discharged between kicks
CK KN 0 1p
XKS VREFBUF KG KN 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XKD KN KD 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
VKG KG 0 pulse(0 {vdd} 5u 1n 1n 200n 10u)
VKD KD 0 pulse(0 {vdd} 1u 1n 1n 3u 10u)

.include benches/run_state.sp
* KLU: the same figures as the default solver within its step noise, in less time
.option klu

.control
set num_threads=1
* should Newton, gmin and source stepping fail: 300 us of transient from the supply, past the timer's release
optran 1 1 1 0.5u 300u 0
op
let hold = v(xdut.xfilt.hold)
let vdd = v(VDD)
wrdata state.txt hold vdd
tran 5n 35u 0 50n
wrdata kick_10.txt v(vrefbuf)
alter CL = 100p
tran 5n 35u 0 50n
wrdata kick_100.txt v(vrefbuf)
.endc
.end
