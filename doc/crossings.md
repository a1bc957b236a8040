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

Rows with temperatures (PSRR, start-up, phase margin, false states, power-down) ran at -40, 27 and 125 C at each corner. The drift and op-amp benches sweep -40 to 125 C themselves. The supply current ran at the corner's own temperature. The trim bench trims at 1.8 V and 27 C at every corner.

## How it runs

- crossings/crossings.toml includes signoff/loubri.toml, so it has the same cells, benches and rows and, through it, the locked limits, and it adds the eight corners. It sits outside signoff/ because a whole `signoff run` of it would run the three locked corners as well, far beyond CI's 30 minutes.
- `make crossings` runs `signoff sim -j 2 crossings/crossings.toml opamp idd psrr startup loop falsestate powerdown drift trim model --corner CORNER --samples 0 --out build/crossings/CORNER` for each corner and writes build/crossings/table.md from the logs. `signoff sim` judges each row at the corner it is given, so the rows limited to tt (supply current, PD current, trim range and step) are judged here too. The rows with mismatch samples are left out. A run that stops shows in the table as stopped.
- It took 72 minutes with three simulations at a time, while other runs shared the machine.

## Results

Every figure below is from one run of `make crossings CROSSING_JOBS=3` on 2026-12-25 at commit d43e750, with the extracted core (C only) and the op-amp, trim and start-up cells as schematics. The table is build/crossings/table.md of that run as tools/crossings_table.py wrote it; each entry is the worst over the row's temperatures. The op-amp's wake delay came after it (commit e9ff06b): the pd_ rows were run again on that commit, below.

| row | limit | ss_cold_hv | ff_hot_lv | ss_low_rc | ff_high_rc | sf_hot_lv | sf_cold_hv | fs_cold_lv | fs_hot_hv |
|---|---|---|---|---|---|---|---|---|---|
| vref_tt | at least -0.5, at most 0.5 | -0.0161127 %, met | 0.0322399 %, met | -0.0389385 %, met | 0.0607758 %, met | -0.0358594 %, met | -0.0159964 %, met | 0.0127488 %, met | -0.0330699 %, met |
| vref_corners | at least -0.5, at most 0.5 | -0.0161127 %, met | 0.0322399 %, met | -0.0389385 %, met | 0.0607758 %, met | -0.0358594 %, met | -0.0159964 %, met | 0.0127488 %, met | -0.0330699 %, met |
| drift | at most 30 | 2.04675 ppm/C, met | 7.14687 ppm/C, met | 8.57101 ppm/C, met | 4.00107 ppm/C, met | 9.23077 ppm/C, met | 6.17741 ppm/C, met | 3.5324 ppm/C, met | 15.0564 ppm/C, met |
| drift_stretch | at most 15 | 2.04675 ppm/C, met | 7.14687 ppm/C, met | 8.57101 ppm/C, met | 4.00107 ppm/C, met | 9.23077 ppm/C, met | 6.17741 ppm/C, met | 3.5324 ppm/C, met | 15.0564 ppm/C, **missed** |
| psrr_dc | at least 45 | 62.53911 dB at temp=27, met | 48.13909 dB at temp=125, met | 45.82341 dB at temp=125, met | 61.22276 dB at temp=-40, met | 49.08038 dB at temp=125, met | 62.02854 dB at temp=-40, met | 47.47845 dB at temp=125, met | 61.84647 dB at temp=27, met |
| psrr_100k | at least 35 | 44.07775 dB at temp=-40, met | 41.4399 dB at temp=27, met | 41.08222 dB at temp=-40, met | 43.32147 dB at temp=-40, met | 41.76052 dB at temp=-40, met | 43.67922 dB at temp=-40, met | 42.95748 dB at temp=-40, met | 41.75833 dB at temp=-40, met |
| supply_current | at most 40 | 26.85222 uA, met | 31.81383 uA, met | 34.90656 uA, met | 24.96605 uA, met | 31.72282 uA, met | 26.54531 uA, met | 25.982 uA, met | 32.42854 uA, met |
| startup | at most 50 | 33.48 us at temp=125, met | 31.68 us at temp=125, met | 32.21 us at temp=125, met | 32.95 us at temp=125, met | 31.15 us at temp=125, met | 31.2 us at temp=125, met | 40.15 us at temp=125, met | 31.2 us at temp=125, met |
| phase_margin | at least 45 | 72.34 deg at temp=125, met | 66.82 deg at temp=125, met | 68.17 deg at temp=125, met | 71.54 deg at temp=125, met | 68.07 deg at temp=125, met | 72.81 deg at temp=125, met | 70.67 deg at temp=125, met | 66.94 deg at temp=125, met |
| model_agreement | at most 0.1 | 0.0232585 %, met | 0.0194587 %, met | 0.0580583 %, met | 0.00676304 %, met | 0.0152611 %, met | 0.00698419 %, met | 0.0352126 %, met | 0.0717628 %, met |
| opamp_offset | at least -100, at most 100 | -24.96 uV, met | no value | -38.75 uV, met | -51.63 uV, met | -41.67 uV, met | -25.55 uV, met | no value | -49.37 uV, met |
| opamp_offset_change | at most 40 | 15.01 uV, met | no value | 65.1 uV, **missed** | 5.232 uV, met | 15 uV, met | 13.91 uV, met | no value | 87.59 uV, **missed** |
| opamp_gain | at least 80 | 93.86 dB, met | no value | 99.12 dB, met | 85.57 dB, met | 92.09 dB, met | 93.2 dB, met | no value | 86.63 dB, met |
| opamp_pair_vds | at least 0 | 546.2 mV, met | no value | 155 mV, met | 646.7 mV, met | 77.9 mV, met | 468 mV, met | no value | 685.1 mV, met |
| opamp_tail_vds | at least 100 | 116.3 mV, met | no value | 96.22 mV, **missed** | 147.4 mV, met | 129.7 mV, met | 151.4 mV, met | no value | 93.14 mV, **missed** |
| falsestate_escape | at most 50 | 27.8 us at temp=125, met | 22.12 us at temp=125, met | 25.08 us at temp=125, met | 27.4 us at temp=125, met | 23.14 us at temp=125, met | 25.76 us at temp=125, met | 32.48 us at temp=125, met | 23.36 us at temp=125, met |
| startup_peak | at most 0.83 | 0.8158 V at temp=-40, met | 0.7852 V at temp=125, met | 0.7873 V at temp=125, met | 0.8181 V at temp=-40, met | 0.7848 V at temp=125, met | 0.817 V at temp=-40, met | 0.787 V at temp=125, met | 0.8107 V at temp=-40, met |
| startup_mbias | at most 2 | 1.464 times at temp=-40, met | 1.421 times at temp=-40, met | 1.345 times at temp=-40, met | 1.612 times at temp=-40, met | 1.329 times at temp=-40, met | 1.529 times at temp=-40, met | 1.316 times at temp=-40, met | 1.395 times at temp=-40, met |
| trim_code0 | at least 2.2 | 4.33169 %, met | 4.06591 %, met | 4.24318 %, met | 4.16634 %, met | 3.99886 %, met | 4.08983 %, met | 4.29263 %, met | 4.19405 %, met |
| trim_code63 | at least -50, at most -2.7 | -3.64096 %, met | -3.89547 %, met | -3.72686 %, met | -3.79724 %, met | -3.96242 %, met | -3.87377 %, met | -3.67394 %, met | -3.77 %, met |
| trim_step | at most 0.25 | 0.186095 %, met | 0.178602 %, met | 0.186573 %, met | 0.177296 %, met | 0.179118 %, met | 0.177767 %, met | 0.18329 %, met | 0.183804 %, met |
| trim_monotonic | at most 0 | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met |
| model_code0 | at least -0.1, at most 0.1 | -0.0160382 %, met | -0.00509577 %, met | 0.00156476 %, met | -0.0177741 %, met | -0.00710208 %, met | -0.0187917 %, met | -0.000825212 %, met | -0.0148614 %, met |
| model_code63 | at least -0.1, at most 0.1 | 0.0491277 %, met | 0.0363919 %, met | 0.0428036 %, met | 0.0399817 %, met | 0.0395713 %, met | 0.0431347 %, met | 0.0380184 %, met | 0.0446753 %, met |
| trim_monotonic_cold | at most 0 | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met |
| trim_monotonic_hot | at most 0 | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met |
| trim_step_ptat | at most 25 | 14.8688 %, met | 15.6298 %, met | 15.522 %, met | 15.1389 %, met | 15.7283 %, met | 15.357 %, met | 15.4149 %, met | 14.4337 %, met |
| trim_switch_drop | at most 50 | 3.5014 mV, met | 10.8974 mV, met | 20.0032 mV, met | 2.36603 mV, met | 10.6998 mV, met | 2.5624 mV, met | 15.5228 mV, met | 4.19698 mV, met |
| drift_code31 | at most 12 | 2.04675 ppm/C, met | 1.58907 ppm/C, met | 8.0039 ppm/C, met | 1.40762 ppm/C, met | 2.8859 ppm/C, met | 2.75067 ppm/C, met | 3.78982 ppm/C, met | 13.3536 ppm/C, **missed** |
| drift_code32 | at most 12 | 3.90401 ppm/C, met | 3.3632 ppm/C, met | 7.0722 ppm/C, met | 3.54119 ppm/C, met | 1.17852 ppm/C, met | 2.25835 ppm/C, met | 6.2035 ppm/C, met | 11.5393 ppm/C, met |
| pd_current | at most 1 | 0.7931 nA at temp=27, met | 1.704 nA at temp=27, **missed** | 0.6629 nA at temp=27, met | 1.848 nA at temp=27, **missed** | 0.6603 nA at temp=27, met | 0.7947 nA at temp=27, met | 5.859 nA at temp=27, **missed** | 6.044 nA at temp=27, **missed** |
| pd_current_corners | no limit | 0.7618 nA at temp=-40, printed | 0.6401 nA at temp=-40, printed | 0.6295 nA at temp=-40, printed | 0.7746 nA at temp=-40, printed | 0.6281 nA at temp=-40, printed | 0.7691 nA at temp=-40, printed | 0.6583 nA at temp=-40, printed | 0.7952 nA at temp=-40, printed |
| pd_wake | at most 50 | 26.66 us at temp=125, met | 24.4 us at temp=125, met | 25.75 us at temp=125, met | 23.52 us at temp=125, met | 24.5 us at temp=125, met | 25.18 us at temp=125, met | 32.07 us at temp=125, met | 23.88 us at temp=125, met |
| pd_pulse | at most 50 | 27.95 us at temp=125, met | 22.72 us at temp=125, met | 22.79 us at temp=125, met | 27.63 us at temp=125, met | 22.11 us at temp=125, met | 27.2 us at temp=125, met | 29.34 us at temp=125, met | 22.69 us at temp=125, met |
| pd_ramp | at most 50 | 23.67 us at temp=125, met | 23.58 us at temp=125, met | 23.77 us at temp=125, met | 22.96 us at temp=125, met | 21.99 us at temp=125, met | 19.46 us at temp=-40, met | 31.58 us at temp=125, met | 23.2 us at temp=125, met |
| pd_peak | at most 0.83 | 0.82 V at temp=-40, met | 0.7952 V at temp=-40, met | 0.7873 V at temp=125, met | 0.8342 V at temp=-40, **missed** | 0.7848 V at temp=125, met | 0.8129 V at temp=-40, met | 0.787 V at temp=125, met | 0.8996 V at temp=-40, **missed** |

- Start-up is within 40 us, our design figure, at seven of the eight crossings; at fs_cold_lv and 125 C it takes 40.15 us.
- The op-amp bench's replica loop did not close at some temperatures at ff_hot_lv and fs_cold_lv: its `dc temp` sweep solves each point from scratch and lands in the replica's zero state, which has no start-up cell. The op-amp's rows have no value there. The op-amp works in the macro's own loop at both crossings (drift, trim, start-up, loop and PSRR rows met). A sweep of one op a temperature from the 27 C point's nodes, tried once, still failed at four temperatures at ff_hot_lv; the item stays in the pending list.
- The op-amp's offset change over temperature reaches 65.1 uV at ss_low_rc and 87.6 uV at fs_hot_hv against our 40 uV, and its tail VDS falls to 96.2 and 93.1 mV against 100 mV there. The run before the start-up change (commit a59f873, op-amp tail of eight units) gave 30.0 uV and 112.6 mV at ss_low_rc; the tail's VDS falls as its current grows by half, and we have not separated the cause of the offset change. In the pending list.
- Drift at code 31 is 13.4 ppm/C at fs_hot_hv against our 12, and the nominal drift 15.1 ppm/C there, against the stretch of 15 (the specification's 30 is met). In the pending list.
- PD current at 27 C is 1.7 to 6.0 nA at the ff and fs crossings, where the row's 1 nA budget is set for tt only; it shows the core's lvt units at VGS = 0, as at ff_hot and 125 C.
- pd_peak at ff_high_rc and fs_hot_hv (0.834 and 0.900 V) is from before the wake delay; see the rerun below.

## Power-down after the wake delay

`signoff sim -j 3 crossings/crossings.toml powerdown --corner CORNER --samples 0` at commit e9ff06b, with the wake delay; worst over -40, 27 and 125 C:

| corner | wake-up after 1 ms of PD | 1 us pulse | PD held through the ramp | VREF peak after PD falls |
|---|---|---|---|---|
| ss_cold_hv | 30.31 us, met | 27.39 us, met | 29.22 us, met | 0.7879 V, met |
| ff_hot_lv | 26.88 us, met | 22.56 us, met | 25.84 us, met | 0.7852 V, met |
| ss_low_rc | 26.37 us, met | 22.74 us, met | 25.23 us, met | 0.7873 V, met |
| ff_high_rc | 30.11 us, met | 28.1 us, met | 29.11 us, met | 0.7863 V, met |
| sf_hot_lv | 24.96 us, met | 22.01 us, met | 24.23 us, met | 0.7848 V, met |
| sf_cold_hv | 29.1 us, met | 26.97 us, met | 28.59 us, met | 0.7858 V, met |
| fs_cold_lv | 34.11 us, met | 28.73 us, met | 32.62 us, met | 0.787 V, met |

- Every power-down row is met at these seven crossings; the worst wake-up is 34.1 us (fs_cold_lv, 125 C) and the highest peak 0.788 V.
- The run at fs_hot_hv had not finished when these notes were written, so that column is not here; before the wake delay it gave 0.900 V there.

## The runs before

The run of 2026-12-25 at commit a59f873 (the op-amp with a tail of eight units and Cc 5.8 pF, Cout 20 pF, four crossings) met every row, with start-up 38.2 to 44.0 us; the first run (commit e5ee1f2, the first op-amp and start-up cell) missed start-up, the trim range at code 63 and the op-amp's offset change, each mended since.
