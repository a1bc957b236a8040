include = "signoff/loubri.toml"

[[corner]]
name = "slow_hv"
process = "ss"
vdd = 1.98
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "fast_lv"
process = "ff"
vdd = 1.62
temp = 125
res = "low"
cap = "low"
