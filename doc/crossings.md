# Corner crossings

The locked corners pair slow transistors with high R and C, the cold end and the low supply (ss_cold), and fast transistors with low R and C, the hot end and the high supply (ff_hot). We also ran every bench once at the crossings that the specification's ranges allow, and at the skewed processes sf and fs at both temperature ends, outside CI and with no mismatch samples.

| corner | transistors | supply | temperature | R and C |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 V | -40 C | high |
| ff_hot_lv | ff | 1.62 V | 125 C | low |
| ss_low_rc | ss | 1.62 V | -40 C | low |
| ff_high_rc | ff | 1.98 V | 125 C | high |
| sf_hot_lv | sf | 1.62 V | 125 C | low |
| sf_cold_hv | sf | 1.98 V | -40 C | high |
| fs_cold_lv | fs | 1.62 V | -40 C | high |
| fs_hot_hv | fs | 1.98 V | 125 C | low |

Rows with temperatures (PSRR, start-up, phase margin, false states, power-down, kicks, noise at 27 and 125 C) ran at -40, 27 and 125 C at each corner. The drift and op-amp benches sweep -40 to 125 C themselves. The supply current ran at the corner's own temperature. The trim bench trims at 1.8 V and 27 C at every corner.

## How it runs

- crossings/crossings.toml includes signoff/loubri.toml, so it has the same cells, benches and rows and, through it, the locked limits, and it adds the eight corners. It sits outside signoff/ because a whole `signoff run` of it would run the three locked corners as well, far beyond CI's 30 minutes.
- `make crossings` runs `signoff sim -j N crossings/crossings.toml opamp idd psrr startup loop falsestate powerdown drift trim model noise kick --corner CORNER --samples 0 --out build/crossings/CORNER` for each corner and writes build/crossings/table.md from the logs. `signoff sim` judges each row at the corner it is given, so the rows limited to tt (supply current, PD current, trim range and step) are judged here too. The rows with mismatch samples are left out. A run that stops shows in the table as stopped.
- With the buffer it took 42 minutes with eight simulations at a time (`make crossings CROSSING_JOBS=8`), the machine otherwise idle.

## Results

Every figure below is from one run of `make crossings CROSSING_JOBS=8` on 2026-12-26 at commit 18249a4, the macro with the buffered output: the extracted core (C only) and the op-amp, trim, start-up, filter and buffer cells as schematics. The table is build/crossings/table.md of that run as tools/crossings_table.py wrote it; each entry is the worst over the row's temperatures. Two changes came after it (commit cd31ad0): VREFBUF's 0.01% settling moved from the start-up bench to the power-down bench's ramp case, and the operating-point decks got a nodeset for the filter's run state; the benches that they touch were run again at sf_hot_lv and sf_cold_hv, below.

| row | limit | ss_cold_hv | ff_hot_lv | ss_low_rc | ff_high_rc | sf_hot_lv | sf_cold_hv | fs_cold_lv | fs_hot_hv |
|---|---|---|---|---|---|---|---|---|---|
| vref_tt | at least -0.5, at most 0.5 | -0.0161127 %, met | 0.03224 %, met | -0.0389385 %, met | -0.063239 %, met | -0.0358594 %, met | -0.0159964 %, met | 0.0127487 %, met | -0.0330702 %, met |
| vref_corners | at least -0.5, at most 0.5 | -0.0161127 %, met | 0.03224 %, met | -0.0389385 %, met | -0.063239 %, met | -0.0358594 %, met | -0.0159964 %, met | 0.0127487 %, met | -0.0330702 %, met |
| drift | at most 30 | 2.03077 ppm/C, met | 7.13703 ppm/C, met | 8.55722 ppm/C, met | 2.3146 ppm/C, met | 9.22087 ppm/C, met | 6.1859 ppm/C, met | 3.5154 ppm/C, met | 15.0399 ppm/C, met |
| drift_stretch | at most 15 | 2.03077 ppm/C, met | 7.13703 ppm/C, met | 8.55722 ppm/C, met | 2.3146 ppm/C, met | 9.22087 ppm/C, met | 6.1859 ppm/C, met | 3.5154 ppm/C, met | 15.0399 ppm/C, **missed** |
| psrr_dc | at least 45 | 62.53911 dB at temp=27, met | 48.13908 dB at temp=125, met | 45.82341 dB at temp=125, met | 61.22276 dB at temp=-40, met | 49.08037 dB at temp=125, met | 62.02854 dB at temp=-40, met | 47.47844 dB at temp=125, met | 61.84647 dB at temp=27, met |
| psrr_100k | at least 35 | 41.79037 dB at temp=-40, met | 39.78513 dB at temp=-40, met | 39.16522 dB at temp=-40, met | 41.28958 dB at temp=-40, met | 38.79102 dB at temp=-40, met | 41.47115 dB at temp=-40, met | 41.05796 dB at temp=-40, met | 40.16172 dB at temp=-40, met |
| supply_current | at most 40 | 34.16836 uA, met | 40.63615 uA, **missed** | 44.63871 uA, **missed** | 31.59965 uA, met | 40.63972 uA, **missed** | 33.83095 uA, met | 33.20423 uA, met | 41.32242 uA, **missed** |
| startup | at most 50 | 33.75 us at temp=125, met | 31.8 us at temp=125, met | 32.21 us at temp=125, met | 32.85 us at temp=125, met | no value | 31.56 us at temp=125, met | 40.01 us at temp=125, met | 31.09 us at temp=125, met |
| phase_margin | at least 45 | 72.21 deg at temp=125, met | 66.63 deg at temp=125, met | 68 deg at temp=125, met | 71.4 deg at temp=125, met | 67.88 deg at temp=125, met | 72.67 deg at temp=125, met | 70.53 deg at temp=125, met | 66.77 deg at temp=125, met |
| model_agreement | at most 0.1 | 0.0231077 %, met | 0.0193844 %, met | 0.0579217 %, met | 0.00686137 %, met | 0.0153507 %, met | 0.00708174 %, met | 0.0350645 %, met | 0.0716222 %, met |
| opamp_offset | at least -100, at most 100 | -24.96 uV, met | no value | -38.75 uV, met | -51.63 uV, met | -41.67 uV, met | -25.55 uV, met | no value | -49.37 uV, met |
| opamp_offset_change | at most 40 | 15.01 uV, met | no value | 65.1 uV, **missed** | 5.232 uV, met | 15 uV, met | 13.91 uV, met | no value | 87.59 uV, **missed** |
| opamp_gain | at least 80 | 93.86 dB, met | no value | 99.12 dB, met | 85.57 dB, met | 92.09 dB, met | 93.2 dB, met | no value | 86.63 dB, met |
| opamp_pair_vds | at least 0 | 546.2 mV, met | no value | 155 mV, met | 646.7 mV, met | 77.9 mV, met | 468 mV, met | no value | 685.1 mV, met |
| opamp_tail_vds | at least 100 | 116.3 mV, met | no value | 96.22 mV, **missed** | 147.4 mV, met | 129.7 mV, met | 151.4 mV, met | no value | 93.14 mV, **missed** |
| falsestate_escape | at most 50 | 27.2 us at temp=125, met | 21.77 us at temp=125, met | 24.92 us at temp=125, met | 25.85 us at temp=125, met | 22.97 us at temp=125, met | 25.63 us at temp=125, met | 32.11 us at temp=125, met | 23.19 us at temp=125, met |
| startup_peak | at most 0.83 | 0.818 V at temp=-40, met | 0.7852 V at temp=125, met | 0.7873 V at temp=125, met | 0.8285 V at temp=-40, met | no value | 0.7983 V at temp=-40, met | 0.7871 V at temp=125, met | 0.7886 V at temp=125, met |
| startup_mbias | at most 2 | 1.47 times at temp=-40, met | 1.398 times at temp=-40, met | 1.343 times at temp=-40, met | 1.617 times at temp=-40, met | no value | 1.539 times at temp=-40, met | 1.355 times at temp=-40, met | 1.438 times at temp=27, met |
| trim_code0 | at least 2.2 | 4.33169 %, met | 4.06591 %, met | 4.24318 %, met | 4.16634 %, met | 3.99886 %, met | 4.08983 %, met | 4.29263 %, met | 4.19405 %, met |
| trim_code63 | at least -50, at most -2.7 | -3.64096 %, met | -3.89547 %, met | -3.72686 %, met | -3.79724 %, met | -3.96242 %, met | -3.87377 %, met | -3.67394 %, met | -3.77 %, met |
| trim_step | at most 0.25 | 0.186095 %, met | 0.178602 %, met | 0.186573 %, met | 0.177296 %, met | 0.179118 %, met | 0.177767 %, met | 0.18329 %, met | 0.183804 %, met |
| trim_monotonic | at most 0 | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met |
| noise_unit | at least 0.95, at most 1.05 | 1 at temp=27, met | 1 at temp=27, met | 1 at temp=27, met | 1 at temp=27, met | no value | no value | 1 at temp=27, met | 1 at temp=27, met |
| model_code0 | at least -0.1, at most 0.1 | -0.0160382 %, met | -0.00509578 %, met | 0.0015648 %, met | -0.0177741 %, met | -0.00710206 %, met | -0.0187916 %, met | -0.000824765 %, met | -0.0148615 %, met |
| model_code63 | at least -0.1, at most 0.1 | 0.0491277 %, met | 0.0363919 %, met | 0.0428036 %, met | 0.0399817 %, met | 0.0395713 %, met | 0.0431347 %, met | 0.0380183 %, met | 0.0446751 %, met |
| trim_monotonic_cold | at most 0 | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met |
| trim_monotonic_hot | at most 0 | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met |
| trim_step_ptat | at most 25 | 14.8688 %, met | 15.6298 %, met | 15.522 %, met | 15.1389 %, met | 15.7283 %, met | 15.3569 %, met | 15.4148 %, met | 14.4337 %, met |
| trim_switch_drop | at most 50 | 3.5014 mV, met | 10.8974 mV, met | 20.0032 mV, met | 2.36603 mV, met | 10.6998 mV, met | 2.5624 mV, met | 15.5228 mV, met | 4.19698 mV, met |
| drift_code31 | at most 12 | 2.03077 ppm/C, met | 1.57258 ppm/C, met | 7.98701 ppm/C, met | 1.42337 ppm/C, met | 2.87597 ppm/C, met | 2.75708 ppm/C, met | 3.78374 ppm/C, met | 13.3373 ppm/C, **missed** |
| drift_code32 | at most 12 | 3.89805 ppm/C, met | 3.38164 ppm/C, met | 7.03045 ppm/C, met | 3.5513 ppm/C, met | 1.20332 ppm/C, met | 2.27495 ppm/C, met | 6.19687 ppm/C, met | 11.5228 ppm/C, met |
| pd_current | at most 1 | 0.8794 nA at temp=27, met | 1.925 nA at temp=27, **missed** | 0.7271 nA at temp=27, met | 2.094 nA at temp=27, **missed** | 0.7245 nA at temp=27, met | 0.8867 nA at temp=27, met | 6.722 nA at temp=27, **missed** | 6.947 nA at temp=27, **missed** |
| pd_current_corners | no limit | 0.8469 nA at temp=-40, printed | 0.7022 nA at temp=-40, printed | 0.6899 nA at temp=-40, printed | 0.8505 nA at temp=-40, printed | no value | 0.8476 nA at temp=-40, printed | 0.7165 nA at temp=-40, printed | 0.8709 nA at temp=-40, printed |
| pd_wake | at most 50 | 30.37 us at temp=125, met | 26.74 us at temp=125, met | 26.55 us at temp=125, met | 30.14 us at temp=125, met | no value | 29.08 us at temp=125, met | 33.81 us at temp=125, met | 26.27 us at temp=125, met |
| pd_pulse | at most 50 | 27.96 us at temp=125, met | 22.06 us at temp=125, met | 22.13 us at temp=125, met | 27.29 us at temp=125, met | no value | 26.74 us at temp=125, met | 28.18 us at temp=125, met | 22.6 us at temp=125, met |
| pd_ramp | at most 50 | 29.22 us at temp=125, met | 25.45 us at temp=125, met | 25.44 us at temp=125, met | 29.24 us at temp=125, met | no value | 28.4 us at temp=125, met | 32.58 us at temp=125, met | 24.88 us at temp=125, met |
| pd_peak | at most 0.83 | 0.788 V at temp=125, met | 0.7852 V at temp=125, met | 0.7873 V at temp=125, met | 0.7864 V at temp=125, met | no value | 0.7859 V at temp=125, met | 0.7871 V at temp=125, met | 0.7886 V at temp=125, met |
| buffer_offset_change | at most 20 | 12.5427 uV, met | 25.8849 uV, **missed** | 14.368 uV, met | 25.1338 uV, **missed** | 22.226 uV, **missed** | 21.5386 uV, **missed** | 57.6832 uV, **missed** | 50.5061 uV, **missed** |
| drift_vrefbuf | at most 30 | 2.05411 ppm/C, met | 7.34614 ppm/C, met | 8.59946 ppm/C, met | 2.38371 ppm/C, met | 9.40063 ppm/C, met | 6.33177 ppm/C, met | 3.82763 ppm/C, met | 15.4398 ppm/C, met |
| buffer_load_regulation | at most 75 | 2.948603 uV at temp=125, met | 4.321075 uV at temp=125, met | 3.687422 uV at temp=125, met | 5.432578 uV at temp=125, met | 8.904618 uV at temp=125, met | 10.77938 uV at temp=125, met | 4.166194 uV at temp=125, met | 2.180797 uV at temp=-40, met |
| buffer_kick | at most 5 | 4.631 us at temp=125, met | 4.59 us at temp=125, met | 3.037 us at temp=125, met | 4.816 us at temp=125, met | 3.061 us at temp=125, met | 4.706 us at temp=125, met | 4.817 us at temp=125, met | 4.732 us at temp=125, met |
| buffer_phase_margin | at least 60 | 73.47 deg at temp=125, met | 65.27 deg at temp=125, met | 65.35 deg at temp=125, met | 73.03 deg at temp=125, met | 64.36 deg at temp=125, met | 72.7 deg at temp=125, met | 73.18 deg at temp=125, met | 65.83 deg at temp=125, met |
| psrr_vrefbuf_dc | at least 45 | 62.1315 dB at temp=27, met | 48.0426 dB at temp=125, met | 45.7413 dB at temp=125, met | 60.7704 dB at temp=-40, met | 48.9111 dB at temp=125, met | 61.5566 dB at temp=-40, met | 47.3749 dB at temp=125, met | 61.4814 dB at temp=27, met |
| psrr_vrefbuf_100k | at least 35 | 41.5117 dB at temp=125, met | 43.0445 dB at temp=125, met | 42.7436 dB at temp=125, met | 40.995 dB at temp=125, met | 41.4334 dB at temp=125, met | 41.7506 dB at temp=125, met | 40.3383 dB at temp=125, met | 42.9832 dB at temp=125, met |
| noise_vrefbuf_wide | at most 80 | 64.99434 uV at temp=27, met | 76.86054 uV at temp=27, met | 62.8584 uV at temp=27, met | 79.54027 uV at temp=27, met | no value | no value | 56.54364 uV at temp=27, met | 55.42967 uV at temp=125, met |
| noise_vrefbuf_band | at most 35 | 33.14337 uV at temp=125, met | 35.46767 uV at temp=125, **missed** | 34.67902 uV at temp=125, met | 33.88489 uV at temp=125, met | no value | no value | 33.47058 uV at temp=125, met | 34.7632 uV at temp=125, met |
| startup_vrefbuf | at most 50 | 34.17 us at temp=125, met | 31.81 us at temp=125, met | 32.17 us at temp=125, met | 33.63 us at temp=125, met | no value | 31.85 us at temp=125, met | 40.13 us at temp=125, met | 30.78 us at temp=125, met |
| startup_vrefbuf_100p | at most 50 | 34.2 us at cload=100p temp=125, met | 31.62 us at cload=100p temp=125, met | 32.26 us at cload=100p temp=125, met | 33.53 us at cload=100p temp=125, met | no value | 31.75 us at cload=100p temp=125, met | 40.12 us at cload=100p temp=125, met | 30.9 us at cload=100p temp=125, met |
| startup_release_margin | at least 0 | 44.04 us at temp=125, met | 13.11 us at temp=125, met | 24.83 us at temp=125, met | 18.8 us at temp=125, met | no value | 23.35 us at temp=125, met | 49.97 us at temp=125, met | 33.42 us at temp=125, met |
| startup_vrefbuf_fine | no limit | 0.9326 us at temp=-40, printed | 0.2873 us at temp=-40, printed | 0.3137 us at temp=-40, printed | 1.536 us at temp=-40, printed | no value | 0.8656 us at temp=-40, printed | 0.7208 us at temp=-40, printed | 0.5116 us at temp=-40, printed |
| pd_wake_vrefbuf | at most 50 | 30.51 us at temp=125, met | 26.76 us at temp=125, met | 26.6 us at temp=125, met | 30.49 us at temp=125, met | no value | 29.16 us at temp=125, met | 33.7 us at temp=125, met | 26.19 us at temp=125, met |
| pd_pulse_vrefbuf | at most 50 | 28.14 us at temp=125, met | 21.86 us at temp=125, met | 22.13 us at temp=125, met | 27.39 us at temp=125, met | no value | 26.85 us at temp=125, met | 28.3 us at temp=125, met | 22.42 us at temp=125, met |
| pd_ramp_vrefbuf | at most 50 | 29.4 us at temp=125, met | 25.42 us at temp=125, met | 25.43 us at temp=125, met | 29.5 us at temp=125, met | no value | 28.51 us at temp=125, met | 32.51 us at temp=125, met | 24.67 us at temp=125, met |
| pd_vrefbuf_low | at most 10 | 0.00168 mV at temp=125, met | 0.01442 mV at temp=125, met | 0.0008443 mV at temp=125, met | 0.01216 mV at temp=125, met | no value | 0.00153 mV at temp=125, met | 0.0478 mV at temp=125, met | 0.03943 mV at temp=125, met |
| pd_wake_release_margin | at least 0 | 61.26 us at temp=125, met | 11.98 us at temp=125, met | 24.66 us at temp=125, met | 38.11 us at temp=125, met | no value | 36.12 us at temp=125, met | 49.04 us at temp=125, met | 33.16 us at temp=125, met |

- The specification's rows are met at every crossing where the specification judges them. The supply current row, which the specification sets at the typical corner, reads 40.6 to 44.6 uA at the crossings with low R or 1.62 V (ff_hot_lv, ss_low_rc, sf_hot_lv, fs_hot_hv): the buffer's 8 uA on top of the core's.
- The buffer: kicks within 4.82 us, phase margin 64.4 deg or more, PSRR at VREFBUF 45.7 dB at DC and 40.3 dB at 100 kHz at worst, start-up at VREFBUF 40.1 us at worst (fs_cold_lv, 125 C), the timer's release 12 us or more after VREF's 1% point.
- The buffer's offset change misses at six crossings, 57.7 uV at fs_cold_lv and 50.5 uV at fs_hot_hv at worst, against 20 uV; VREFBUF's drift after its trim stays at 15.4 ppm/C or less.
- Noise at VREFBUF from 1 kHz to 100 kHz: 35.5 uV at ff_hot_lv and 125 C against 35.
- The start-up bench stopped at sf_hot_lv and -40 C: VREFBUF had not settled to 0.01% within the record after the timer's release, and that figure stopped the bench. It now comes from the power-down bench's 600 us ramp case (below).
- The noise bench stopped at sf_hot_lv (a DC point at 61 uA, outside the normal-state window) and at sf_cold_hv (the filter in its hold state at the DC point); with the run-state nodeset both ran (below).
- PD current at 27 C is 1.9 to 6.9 nA at the ff and fs crossings, where the row's 1 nA budget is set for tt only; it shows the core's lvt units at VGS = 0, as at ff_hot and 125 C.
- As before the buffer: the op-amp's offset change and tail VDS miss at ss_low_rc and fs_hot_hv; its replica bench stops at ff_hot_lv and fs_cold_lv (`dc temp` from scratch lands in the replica's zero state); drift at code 31 is 13.3 ppm/C at fs_hot_hv against our 12, and the nominal drift 15.04 ppm/C there, against the stretch of 15.

## The sf crossings after the changes

`signoff sim -j 8 crossings/crossings.toml startup noise powerdown kick psrr --corner sf_hot_lv,sf_cold_hv --samples 0` at commit cd31ad0; worst over the row's temperatures:

| row | limit | worst of the two, where |
|---|---|---|
| psrr_dc | at least 45 | 49.08037 dB, met at sf_hot_lv temp=125 |
| psrr_100k | at least 35 | 38.78943 dB, met at sf_hot_lv temp=-40 |
| startup | at most 50 | 31.56 us, met at sf_cold_hv temp=125 |
| startup_peak | at most 0.83 | 0.7983 V, met at sf_cold_hv temp=-40 |
| startup_mbias | at most 2 | 1.539 times, met at sf_cold_hv temp=-40 |
| noise_unit | at least 0.95, at most 1.05 | 1, met at sf_hot_lv temp=27 |
| pd_current | at most 1 | 0.8867 nA, met at sf_cold_hv temp=27 |
| pd_current_corners | no limit | 0.6879 nA, printed at sf_hot_lv temp=-40 |
| pd_wake | at most 50 | 29.39 us, met at sf_hot_lv temp=-40 |
| pd_pulse | at most 50 | 26.74 us, met at sf_cold_hv temp=125 |
| pd_ramp | at most 50 | 28.4 us, met at sf_cold_hv temp=125 |
| pd_peak | at most 0.83 | 0.7859 V, met at sf_cold_hv temp=125 |
| buffer_load_regulation | at most 75 | 10.77225 uV, met at sf_cold_hv temp=125 |
| buffer_kick | at most 5 | not measured: 1 of 6 runs gave no value, at sf_cold_hv, -40 C: the DC point in the hold state (below) |
| psrr_vrefbuf_dc | at least 45 | 48.9111 dB, met at sf_hot_lv temp=125 |
| psrr_vrefbuf_100k | at least 35 | 41.4334 dB, met at sf_hot_lv temp=125 |
| noise_vrefbuf_wide | at most 80 | 106.6784 uV, **missed** at sf_cold_hv temp=27 |
| noise_vrefbuf_band | at most 35 | 37.06247 uV, **missed** at sf_hot_lv temp=125 |
| startup_vrefbuf | at most 50 | 44.28 us, met at sf_hot_lv temp=-40 |
| startup_vrefbuf_100p | at most 50 | 31.75 us, met at sf_cold_hv cload=100p temp=125 |
| startup_release_margin | at least 0 | 12.76 us, met at sf_hot_lv temp=125 |
| vrefbuf_fine_settling | no limit | 430.2 us, printed at sf_hot_lv temp=-40 |
| pd_wake_vrefbuf | at most 50 | 61.27 us, **missed** at sf_hot_lv temp=-40 |
| pd_pulse_vrefbuf | at most 50 | 26.85 us, met at sf_cold_hv temp=125 |
| pd_ramp_vrefbuf | at most 50 | 28.53 us, met at sf_cold_hv temp=125 |
| pd_vrefbuf_low | at most 10 | 0.00153 mV, met at sf_cold_hv temp=125 |
| pd_wake_release_margin | at least 0 | 12.73 us, met at sf_hot_lv temp=125 |

- Noise at VREFBUF from 10 Hz to 100 kHz is 93 to 107 uV at both sf crossings against 80: VREF's own 1/f part is larger there (0.1 to 10 Hz at VREF: 90 to 116 uV against 71 at tt), and the filter's corner near 500 Hz passes it.
- Wake-up at VREFBUF after 1 ms of PD is 61.3 us at sf_hot_lv and -40 C against 50, and its start-up 44.3 us there (met); VREF itself wakes in 29.4 us. VREFBUF is slow only at that crossing; we have not analysed why.
- The kick bench's DC point at sf_cold_hv and -40 C fell through gmin and source stepping to ngspice's transient operating point, which leaves the timer in its hold state; the bench refuses it, so that run has no value.
- VREFBUF's settling to 0.01% after the release takes up to 430 us (sf_hot_lv, -40 C): after the release VREFBUF follows CF onto VREF with RF*CF.
- All of this is in the pending list (corner_crossings).

## The runs before

The run of 2026-12-25 at commit a59f873 (the op-amp with a tail of eight units and Cc 5.8 pF, Cout 20 pF, four crossings) met every row, with start-up 38.2 to 44.0 us; the first run (commit e5ee1f2, the first op-amp and start-up cell) missed start-up, the trim range at code 63 and the op-amp's offset change, each mended since.
