loubri buffer and filter: supply current, running and in power-down
.include benches/buffer_bias.sp

* SUPPLY
* the bias line on Vdd, the two cells on their own source
Vdd VDD 0 {vdd}
Vcell VCELL 0 {vdd}
* PD low to 200 us, high after; the bias line follows it as the core's GATE pull-up would
Vpd PD 0 pwl(0 0 200u 0 200.1u {vdd})
Vpdb PDB 0 pwl(0 {vdd} 200u {vdd} 200.1u 0)

* VREF
Vcore CORE 0 0.75
Rout CORE VREF 212k
Cout VREF 0 14p
* DETECTOR, at rest
Vs S 0 0.27

XFILT VCELL 0 VREF S PD IB INB OUT loubri_filter
XBUF VCELL 0 INB OUT OUT IB PD loubri_buffer
* zero DC load
CL OUT 0 10p

.control
set num_threads=1
tran 0.2u 400u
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
