* ea_dc: the error amplifier's DC sign (design review R1): GATE must rise with INP
* ea with its real neighbours: bias (EN high through an ls) and the pass device on GATE, VOUT
* held at 1.2 V. INN at 0.6 V; INP swept 0.596..0.604 V.
* gate_rise_v = GATE(INP = INN + 3 mV) - GATE(INP = INN - 3 mV): positive for the right sign,
* and several hundred mV for a gain above 60 dB.
* 100 GOhm from every node to ground (ngspice rshunt), at most 36 pA a node; VOUT reads
* 0.4 mV above a run with 1 TOhm (ss, 125 C). Without it a fresh operating point at tt,
* 125 C, 3.6 V fell back to a transient one; with 1 TOhm one at ss, 2.7 V, 125 C, 100 uA,
* code 31 failed outright.
.option rshunt=1e11
.param vddc=1.2
Vin VIN 0 {vdd}
Vvddc VDDC 0 {vddc}
Ren VDDC EN 2k
Xls VIN VDDC 0 EN ENH ENBH ls
Xb VIN 0 ENH ENBH ISNK ISRC RUN RUNB PRE PREB bias
Xea VIN 0 INP INN GATE VOUT ISNK ISRC PRE PREB ea
Xp VIN 0 GATE VOUT RUN pass
Vout VOUT 0 1.2
Vinn INN 0 0.6
Vinp INP 0 0.6
.dc Vinp 0.596 0.604 0.0005
.meas dc gate_lo find v(GATE) at=0.597
.meas dc gate_hi find v(GATE) at=0.603
.meas dc gate_rise_v param='gate_hi-gate_lo'
.end
