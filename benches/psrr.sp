loubri supply rejection and VREFBUF's load regulation
.include cells/loubri.sp
.param code = 31
.include benches/trim_pins.sp

* SUPPLY
Vdd VDD 0 dc {vdd} ac 1

XDUT VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PD VREF VREFBUF loubri
* the ADC's reference input: 10 or 100 pF, 0 or 10 uA
CL VREFBUF 0 10p
RL VREFBUF 0 1e12

.include benches/run_state.sp
* KLU: the same figures as the default solver within its step noise, in less time
.option klu

.control
set num_threads=1
* should Newton, gmin and source stepping fail: 300 us of transient from the supply, past the timer's release
optran 1 1 1 0.5u 300u 0
op
let ptat = v(xdut.b) - v(xdut.eqb)
let dba = v(xdut.b) - v(xdut.a)
let idd = -i(Vdd)
wrdata window.txt ptat dba idd
set vbuf0 = $&v(vrefbuf)

* VREF AND VREFBUF, 10 PF
ac dec 20 1 10meg
let rejection = -db(v(vref))
wrdata rejection.txt rejection
meas ac rej_dc find rejection at=1
meas ac rej_100k find rejection at=100k
let psrr_dc_db = rej_dc
let psrr_100k_db = rej_100k
print psrr_dc_db psrr_100k_db
let rejection_buf = -db(v(vrefbuf))
wrdata rejection_buf_10p.txt rejection_buf
meas ac buf10_dc find rejection_buf at=1
meas ac buf10_100k find rejection_buf at=100k
* values across plots as variables
set b10dc = $&buf10_dc
set b10hf = $&buf10_100k

* VREFBUF, 100 PF
alter CL = 100p
ac dec 20 1 10meg
let rejection_buf = -db(v(vrefbuf))
wrdata rejection_buf_100p.txt rejection_buf
meas ac buf100_dc find rejection_buf at=1
meas ac buf100_100k find rejection_buf at=100k
let psrr_buf_10p_dc_db = $b10dc
let psrr_buf_10p_100k_db = $b10hf
let psrr_buf_100p_dc_db = buf100_dc
let psrr_buf_100p_100k_db = buf100_100k
compose dc_both values $b10dc $&buf100_dc
compose hf_both values $b10hf $&buf100_100k
let psrr_buf_dc_db = vecmin(dc_both)
let psrr_buf_100k_db = vecmin(hf_both)
print psrr_buf_10p_dc_db psrr_buf_10p_100k_db psrr_buf_100p_dc_db psrr_buf_100p_100k_db psrr_buf_dc_db psrr_buf_100k_db

* LOAD REGULATION
* 10 uA at 0.75 V
alter RL = 75k
op
let load_regulation_uv = ($vbuf0 - v(vrefbuf)) * 1e6
print load_regulation_uv
.endc
.end
