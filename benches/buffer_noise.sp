loubri buffer and filter: input capacitance in the hold state, output noise in the run state
.include benches/buffer_bias.sp

* SUPPLY
Vdd VDD 0 {vdd}
Vpd PD 0 0
Vpdb PDB 0 {vdd}

* VREF
* the core's output impedance; its own noise is added in the post script from the core's spectrum
Vcore CORE 0 dc 0.75 ac 0
Rout CORE VREF 212k noisy=0
Cout VREF 0 14p

* DETECTOR
* high first: the timer is reset and VREF drives the buffer through S1
Vs S 0 {vdd}

XFILT VDD 0 VREF S PD IB INB OUT loubri_filter
XBUF VDD 0 INB OUT OUT IB PD loubri_buffer
CL OUT 0 10p

* INPUT CAPACITANCE
* a probe onto VREF, connected in the hold state only
Vprobe PROBE 0 dc 0.75 ac 0
Rprobe PROBE VREF 1e12

.control
set num_threads=1
* HOLD STATE
* the probe alone drives VREF, Cout out of the way
alter Rprobe = 1
alter Rout = 1e12
alter Cout = 1e-18
op
let hold_hold = v(xfilt.hold)
let vdd_hold = v(VDD)
wrdata state_hold.txt hold_hold vdd_hold
alter Vprobe ac = 1
ac lin 1 10k 10k
wrdata input.txt i(Vprobe)
alter Vprobe ac = 0
* RUN STATE
* S at rest: the timer has ended
alter Rprobe = 1e12
alter Rout = 212k
alter Cout = 14p
alter Vs dc = 0.27
op
let hold_run = v(xfilt.hold)
let vdd_run = v(VDD)
wrdata state_run.txt hold_run vdd_run
* the filter's transfer from the core
alter Vcore ac = 1
ac dec 20 1 1meg
wrdata transfer.txt v(out)
alter Vcore ac = 0
noise v(out) Vcore dec 20 10 100k
setplot noise2
wrdata noise_own.txt onoise_spectrum
.endc
.end
