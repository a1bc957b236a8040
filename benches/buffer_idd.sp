loubri buffer and filter: supply current, running and in power-down
.include benches/buffer_bias.sp

* SUPPLY
* the bias line on Vdd, the two cells on their own source
* a 10 us ramp from zero, as the start-up bench: no operating point to solve
Vdd VDD 0 pwl(0 0 10u {vdd})
Vcell VCELL 0 pwl(0 0 10u {vdd})
* PD low to 200 us, high after; the bias line follows it as the core's GATE pull-up would
Vpd PD 0 pwl(0 0 200u 0 200.1u {vdd})
Vpdb PDB 0 pwl(0 0 10u {vdd} 200u {vdd} 200.1u 0)

* VREF
Vcore CORE 0 pwl(0 0 10u 0.05 13u 0.3 16u 0.6 20u 0.71 25u 0.74 32u 0.748 40u 0.75)
Rout CORE VREF 212k
Cout VREF 0 14p
* DETECTOR
* high with the supply, falls at 11 us and rests at 0.27 V: the timer ends before 120 us at every corner
Vs S 0 pwl(0 0 10u {vdd} 11u {vdd} 11.2u 0.27)

XFILT VCELL 0 VREF S PD IB INB OUT loubri_filter
XBUF VCELL 0 INB OUT OUT IB PD loubri_buffer
* zero DC load
CL OUT 0 10p

.control
set num_threads=1
tran 0.2u 400u uic
meas tran icell_on avg i(Vcell) from=150u to=200u
meas tran ibias_on avg i(Vib) from=150u to=200u
meas tran icell_off avg i(Vcell) from=380u to=400u
meas tran ibias_off avg i(Vib) from=380u to=400u
meas tran vout_off avg v(out) from=380u to=400u
let idd_ua = (-icell_on + ibias_on) * 1e6
let ib_ua = ibias_on * 1e6
let idd_pd_na = (-icell_off + ibias_off) * 1e9
let vout_pd_mv = vout_off * 1e3
print idd_ua ib_ua idd_pd_na vout_pd_mv
.endc
.end
