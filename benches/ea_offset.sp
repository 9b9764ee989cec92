* ea_offset: the error amplifier's input offset at 10 uA, 1 mA and 5 mA, inside the macro
* With the loop closed, INP - INN of ea (tap mux output FB less the soft-start output SS) is
* the offset that the loop holds, systematic and random (one mismatch sample per run). Code 16;
* the load is a current sink v(ctl)*tanh(V/50 mV), equal to v(ctl) at 1.2 V, swept from 10 uA to
* 5 mA in 10 uA steps so that each point starts from its neighbour (fresh operating points at
* ss, 2.7 V, 125 C failed for some mismatch samples). All points see one mismatch draw (one
* ngspice run). dvos_mv is the largest change over 10 uA, 1 mA and 5 mA, the part of the offset
* that a trim at 1 mA cannot remove (design review R3).
* 100 GOhm from every node to ground (ngspice rshunt), at most 36 pA a node; VOUT reads
* 0.4 mV above a run with 1 TOhm (ss, 125 C). Without it a fresh operating point at tt,
* 125 C, 3.6 V fell back to a transient one; with 1 TOhm one at ss, 2.7 V, 125 C, 100 uA,
* code 31 failed outright.
.option rshunt=1e11
.include ../spice/begin_rail.spice
.include pins.spice
.param code=16 vddc=1.2
Vin VIN 0 {vdd}
* EN from a VDDC-level source through 2 kOhm, as the control logic's output cell drives it.
* A DC analysis (the sweep below) has no edge, so the source is DC.
Ven en_s 0 {vddc}
Ren en_s EN 2k
Xdut VIN 0 VDDC EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF VOUT begin_rail
Vctl CTL 0 10u
Bload VOUT 0 I=v(CTL)*tanh(v(VOUT)/0.05)
.control
dc Vctl 10u 5m 10u
let vos = (v(xdut.fb) - v(xdut.xcore.ss))*1e3
* points 0, 99 and 499 of the sweep are 10 uA, 1 mA and 5 mA
let load_10u_ua = v(CTL)[0]*1e6
let load_1m_ua = v(CTL)[99]*1e6
let load_5m_ua = v(CTL)[499]*1e6
let vos_10u_mv = vos[0]
let vos_1m_mv = vos[99]
let vos_5m_mv = vos[499]
let hi = vos_10u_mv
if vos_1m_mv > hi
  let hi = vos_1m_mv
end
if vos_5m_mv > hi
  let hi = vos_5m_mv
end
let lo = vos_10u_mv
if vos_1m_mv < lo
  let lo = vos_1m_mv
end
if vos_5m_mv < lo
  let lo = vos_5m_mv
end
let dvos_mv = hi - lo
print load_10u_ua load_1m_ua load_5m_ua vos_10u_mv vos_1m_mv vos_5m_mv dvos_mv
.endc
.end
