loubri buffer: charge kicks of the ADC's reference input
.include benches/buffer_bias.sp

* SUPPLY
Vdd VDD 0 {vdd}
Vpd PD 0 0
Vpdb PDB 0 {vdd}

* INPUT
* clean, as the filter's capacitor gives it in the run state
Vin IN 0 0.75

XBUF VDD 0 IN OUT OUT IB PD loubri_buffer

* LOAD
CL OUT 0 10p

* KICK
* 1 pF at 0 V switched onto VREFBUF for 200 ns every 10 us, 1 ns edges, discharged between kicks
CK KN 0 1p
XKS OUT KG KN 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XKD KN KD 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
VKG KG 0 pulse(0 {vdd} 20u 1n 1n 200n 10u)
VKD KD 0 pulse(0 {vdd} 2u 1n 1n 6u 10u)

.control
set num_threads=1
tran 2n 50u 0 20n
wrdata kick_10.txt v(out)
alter CL = 100p
tran 2n 50u 0 20n
wrdata kick_100.txt v(out)
.endc
.end
