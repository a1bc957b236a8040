* TRIM PINS
* static code on the pins through 1 kohm, high level at the supply
.param bit0 = {floor(code/1) - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit5 = {floor(code/32) - 2*floor(code/64)}
Vtrim0 tp0 0 {vdd*bit0}
Vtrim1 tp1 0 {vdd*bit1}
Vtrim2 tp2 0 {vdd*bit2}
Vtrim3 tp3 0 {vdd*bit3}
Vtrim4 tp4 0 {vdd*bit4}
Vtrim5 tp5 0 {vdd*bit5}
Rtrim0 tp0 TRIM0 1k
Rtrim1 tp1 TRIM1 1k
Rtrim2 tp2 TRIM2 1k
Rtrim3 tp3 TRIM3 1k
Rtrim4 tp4 TRIM4 1k
Rtrim5 tp5 TRIM5 1k

* PD PIN
* low through 1 kohm: the reference runs
Vpd pdp 0 0
Rpd pdp PD 1k
