.subckt loubri_filter VDD VSS VREF S PD NB INB OUT

* FILTER
* 80 units of w=0.35 l=200, about 16 Mohm, with CF about 20 pF: corner near 500 Hz
* the core's white floor and kT/CF above 1 kHz: the 35 uV budget
XRF1 VREF rf1 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF2 rf1 rf2 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF3 rf2 rf3 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF4 rf3 rf4 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF5 rf4 rf5 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF6 rf5 rf6 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF7 rf6 rf7 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF8 rf7 rf8 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF9 rf8 rf9 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF10 rf9 rf10 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF11 rf10 rf11 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF12 rf11 rf12 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF13 rf12 rf13 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF14 rf13 rf14 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF15 rf14 rf15 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF16 rf15 rf16 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF17 rf16 rf17 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF18 rf17 rf18 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF19 rf18 rf19 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF20 rf19 rf20 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF21 rf20 rf21 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF22 rf21 rf22 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF23 rf22 rf23 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF24 rf23 rf24 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF25 rf24 rf25 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF26 rf25 rf26 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF27 rf26 rf27 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF28 rf27 rf28 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF29 rf28 rf29 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF30 rf29 rf30 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF31 rf30 rf31 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF32 rf31 rf32 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF33 rf32 rf33 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF34 rf33 rf34 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF35 rf34 rf35 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF36 rf35 rf36 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF37 rf36 rf37 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF38 rf37 rf38 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF39 rf38 rf39 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF40 rf39 rf40 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF41 rf40 rf41 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF42 rf41 rf42 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF43 rf42 rf43 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF44 rf43 rf44 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF45 rf44 rf45 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF46 rf45 rf46 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF47 rf46 rf47 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF48 rf47 rf48 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF49 rf48 rf49 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF50 rf49 rf50 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF51 rf50 rf51 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF52 rf51 rf52 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF53 rf52 rf53 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF54 rf53 rf54 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF55 rf54 rf55 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF56 rf55 rf56 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF57 rf56 rf57 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF58 rf57 rf58 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF59 rf58 rf59 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF60 rf59 rf60 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF61 rf60 rf61 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF62 rf61 rf62 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF63 rf62 rf63 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF64 rf63 rf64 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF65 rf64 rf65 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF66 rf65 rf66 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF67 rf66 rf67 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF68 rf67 rf68 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF69 rf68 rf69 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF70 rf69 rf70 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF71 rf70 rf71 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF72 rf71 rf72 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF73 rf72 rf73 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF74 rf73 rf74 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF75 rf74 rf75 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF76 rf75 rf76 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF77 rf76 rf77 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF78 rf77 rf78 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF79 rf78 rf79 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF80 rf79 FN VSS sky130_fd_pr__res_high_po w=0.35 l=200
* 100 um square: kT/C about 14 uV, half of it above 1 kHz
XCF FN VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* SWITCHES
* PMOS alone, each in a well on OUT: their junctions on the 16 Mohm node sit at the buffer's offset,
* not 0.75 V from a rail (with both polarities on the rails, 0.95 mV at VREFBUF at 125 C)
* on with the gate at VSS: VSG of about 0.75 V
* S1, VREF to the buffer's input until the timer ends: small, for VREF's load
XS1 VREF HOLDB INB OUT sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* S2, CF held at VREFBUF until the timer ends: CF is charged by the buffer
XS2 FN HOLDB OUT OUT sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* S3, CF to the buffer's input after; W=4u: its channel's noise
XS3 FN HOLD INB OUT sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DETECTOR INVERTER
* S rests at 0.27 to 0.33 V with the core running, near 0.73 V in the first dip, near VDD with it off
* one small lvt NMOS against a PMOS load with its gate on VSS: trips at 0.55 to 0.64 V over the corners
* no hysteresis: S rests well clear of the trip, and one DC solution at every temperature
* a gate of 0.2 um2 on S: a larger one slowed S's fall, and VREF overshot to 0.837 V at ff_hot, -40 C
* PD cuts the load and holds SQ low; the load draws about 2 uA only while S is high
XSP0 SP0 PD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSL SQ VSS SP0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN SQ S VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSQD SQ PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* SS high while S is high
XSIN SS SQ VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSIP SS SQ VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* TIMER
* reset: T to VDD while S is high or PD is high, RSTB = NOR(SS, PD)
XRN1 RSTB SS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRN2 RSTB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRP1 RP1 SS VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRP2 RSTB PD RP1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTR T RSTB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* a tenth of a bias unit discharges CT: 53 us from VDD to the trigger at tt, 35 to 83 us over the corners
XTS T NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCT T VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
* Schmitt trigger on T: TQ high once T has fallen
XTP1 TP1 T VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTP2 TQ T TP1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTN2 TQ T TN1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN1 TN1 T VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTF1 TN1 TQ VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTF2 TP1 TQ VSS VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* HOLD high until the timer ends; HOLDB its complement
XHN HOLD TQ VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHP HOLD TQ VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHBN HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHBP HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* WIRES
CW1 INB VSS 5f
CW2 T VSS 5f
CW14 SP0 VSS 2f
CW5 SQ VSS 2f
CW6 SS VSS 2f
CW7 RSTB VSS 2f
CW8 RP1 VSS 2f
CW9 TN1 VSS 2f
CW10 TP1 VSS 2f
CW11 TQ VSS 2f
CW12 HOLD VSS 2f
CW13 HOLDB VSS 2f
.ends loubri_filter
