* ea_rise: the ea alone, GATE rise for INP above INN, DC gain and input offset
* Bias currents from the bias cell, enabled by its high-side inputs tied to the rails. The pass
* gate is a capacitor to VIN (it draws no DC current) and VOUT is held at 1.2 V. INN at 0.6 V and INP swept across it, both through
* 10 kOhm as VREF enters.
* gate_rise_v = GATE(INP = INN + 3 mV) - GATE(INP = INN - 3 mV): positive for the right sign.
* gain_db is the mean slope of GATE from VIN - 1.25 V to VIN - 0.75 V; offset_mv is INP - INN
* where GATE = VIN - 1 V.
* 1 TOhm from every node to ground (ngspice rshunt): the rhigh model's inner nodes leave the
* first Newton matrix singular.
.option rshunt=1e12
.param gate_lo={vdd-1.25} gate_mid={vdd-1} gate_hi={vdd-0.75}
Vin VIN 0 {vdd}
Xb VIN 0 VIN 0 ISNK ISRC RUN RUNB PRE PREB bias
Xea VIN 0 INP INN GATE VOUT ISNK ISRC PRE PREB ea
Cgate GATE VIN 0.3p
Vout VOUT 0 1.2
Vinn inn_s 0 0.6
Rinn inn_s INN 10k
Vinp inp_s 0 0.6
Rinp inp_s INP 10k
.dc Vinp 0.59 0.61 2.5u
.meas dc gate_below find v(GATE) at=0.597
.meas dc gate_above find v(GATE) at=0.603
.meas dc gate_rise_v param='gate_above-gate_below'
.meas dc inp_lo find v(inp_s) when v(GATE)=gate_lo
.meas dc inp_mid find v(inp_s) when v(GATE)=gate_mid
.meas dc inp_hi find v(inp_s) when v(GATE)=gate_hi
.meas dc gain_db param='20*log10(0.5/(inp_hi-inp_lo))'
.meas dc offset_mv param='(inp_mid-0.6)*1e3'
.end
