* pass_ceiling: pass current with GATE at its ceiling, VIN - 0.2 V (design review R7)
* The pass device (RUN high, so its pull-up is off) at VOUT = 1.2 V, with its minimum load, and
* the divider at 1.2 V for the least current the output must carry: 10 uA of load, the divider's
* own and the minimum load's. The minimum load sits inside pass, so the pass drain current is the
* VOUT pin current at the ceiling less that with GATE at VIN (pass off).
* ceiling_ratio = I(pass at GATE = VIN - 0.2 V) / (10 uA + I(divider) + I(minimum load)); at most 1/3.
* 100 GOhm from every node to ground (ngspice rshunt), at most 36 pA a node; VOUT reads
* 0.4 mV above a run with 1 TOhm (ss, 125 C). Without it a fresh operating point at tt,
* 125 C, 3.6 V fell back to a transient one; with 1 TOhm one at ss, 2.7 V, 125 C, 100 uA,
* code 31 failed outright.
.option rshunt=1e11
.param vddc=1.2
Vin VIN 0 {vdd}
Vgate GATE 0 {vdd-0.2}
Vrun RUN 0 {vdd}
Vout VOUT 0 1.2
Xp VIN 0 GATE VOUT RUN pass
Vdiv VOUT VOUTD 0
Xd VOUTD 0 FB T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 divider
.control
* i(V) flows from + through the source: current into VOUT leaves by Vout and Vdiv. Each op is a
* plot of its own, so the first op's currents are kept as variables.
op
let i_pin = i(Vout) + i(Vdiv)
let i_div = i(Vdiv)
set i_pin = "$&i_pin"
set i_div = "$&i_div"
alter vgate dc = $&v(VIN)
op
let i_off = i(Vout) + i(Vdiv)
let i_pass = $i_pin - i_off
let i_min = $i_div - i_off
let ceiling_ratio = i_pass / (10u + i_min)
let i_pass_na = i_pass*1e9
let i_div_ua = $i_div*1e6
let i_min_ua = i_min*1e6
print i_pass_na i_div_ua i_min_ua ceiling_ratio
.endc
.end
