loubri output noise, VREF and VREFBUF
.include cells/loubri.sp
.param code = 31
.include benches/trim_pins.sp

* SUPPLY
Vdd VDD 0 dc {vdd} ac 1

XDUT VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PD VREF VREFBUF loubri
* the ADC's reference input
CL VREFBUF 0 10p

* ONE RESISTOR UNIT
* 10 uA through one unit, apart from the reference: its noise against 4kTR
IRN 0 RN dc 10u ac 1
XRN RN 0 0 sky130_fd_pr__res_high_po w=1 l=30

.include benches/run_state.sp
.control
set num_threads=1
* should Newton, gmin and source stepping fail: 300 us of transient from the supply, past the timer's release
optran 1 1 1 0.5u 300u 0
op
let ptat = v(xdut.b) - v(xdut.eqb)
let dba = v(xdut.b) - v(xdut.a)
let idd = -i(Vdd)
wrdata window.txt ptat dba idd
* the filter's switches in their run state: HOLD low
let hold = v(xdut.xfilt.hold)
let vdd = v(VDD)
wrdata state.txt hold vdd
let r_unit = v(rn) / 10u
* density at 1 kHz
noise v(vref) Vdd lin 1 1k 1k
setplot noise1
let noise_1k_nv = onoise_spectrum * 1e9
print noise_1k_nv
* integrated, 0.1 to 10 Hz and 10 Hz to 100 kHz
noise v(vref) Vdd dec 20 0.1 10
setplot noise3
let noise_01_10_uv = onoise_total * 1e6
print noise_01_10_uv
noise v(vref) Vdd dec 20 10 100k
setplot noise5
let noise_10_100k_uv = onoise_total * 1e6
print noise_10_100k_uv
setplot noise4
wrdata spectrum_vref.txt onoise_spectrum
* the unit alone, at 1 kHz
noise v(rn) IRN lin 1 1k 1k
setplot noise6
let unit_v = onoise_spectrum
let unit_r = op1.r_unit
wrdata unit.txt unit_v unit_r
* VREFBUF, 10 Hz to 100 kHz and 1 kHz to 100 kHz
noise v(vrefbuf) Vdd dec 20 10 100k
setplot noise7
wrdata spectrum_vrefbuf.txt onoise_spectrum
setplot noise8
let noise_buf_10_100k_uv = onoise_total * 1e6
print noise_buf_10_100k_uv
noise v(vrefbuf) Vdd dec 20 1k 100k
setplot noise10
let noise_buf_1k_100k_uv = onoise_total * 1e6
print noise_buf_1k_100k_uv
.endc
.end
