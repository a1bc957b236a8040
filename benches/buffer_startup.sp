loubri buffer and filter: start-up from a 10 us supply ramp
.include benches/buffer_bias.sp

* SUPPLY
Vdd VDD 0 pwl(0 0 10u {vdd})
Vpd PD 0 0
Vpdb PDB 0 pwl(0 0 10u {vdd})

* VREF
* rises like the core's output after the ramp and settles by 40 us, through Rout and Cout
Vcore CORE 0 pwl(0 0 10u 0.05 13u 0.3 16u 0.6 20u 0.71 25u 0.74 32u 0.748 40u 0.75)
Rout CORE VREF 212k
Cout VREF 0 14p

* DETECTOR
* high with the supply, falls at 11 us, back to 0.73 V for 2 us from 15 us, then rests at 0.27 V
Vs S 0 pwl(0 0 10u {vdd} 11u {vdd} 11.2u 0.27 15u 0.27 15.2u 0.73 17u 0.73 17.2u 0.27)

XFILT VDD 0 VREF S PD IB INB OUT loubri_filter
XBUF VDD 0 INB OUT OUT IB PD loubri_buffer

* LOAD
CL OUT 0 10p

.control
set num_threads=1
tran 0.05u 300u uic
wrdata startup_10.txt v(out) v(xfilt.hold) v(vref) v(VDD)
alter CL = 100p
tran 0.05u 300u uic
wrdata startup_100.txt v(out) v(xfilt.hold) v(vref) v(VDD)
.endc
.end
