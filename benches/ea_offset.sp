* ea_offset: the error amplifier's input offset at 10 uA, 1 mA and 5 mA, inside the macro
* With the loop closed, INP - INN of ea (tap mux output FB less the soft-start output SS) is
* the offset that the loop holds, systematic and random (one mismatch sample per run). Code 16;
* the loads are current sinks iload*tanh(V/50 mV), equal to iload at 1.2 V. All three points
* see one mismatch draw (one ngspice run). dvos_mv is the largest change over the loads, the part
* of the offset that a trim at 1 mA cannot remove (design review R3).
* 1 TOhm from every node to ground (ngspice rshunt), at most 3.6 pA a node. Without it a fresh
* operating point at tt, 125 C, 3.6 V failed gmin and source stepping and fell back to a
* transient one; it also shortens the runs (the ss_cold loop bench: 135 s, 203 s without).
.option rshunt=1e12
.include ../spice/begin_rail.spice
.include pins.spice
.param code=16 vddc=1.2 iload=10u
Vin VIN 0 {vdd}
Ven EN 0 {vddc}
Xdut VIN 0 VDDC EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF VOUT begin_rail
Bload VOUT 0 I={iload}*tanh(v(VOUT)/0.05)
.control
alterparam iload=10u
reset
op
let vos = (v(xdut.fb) - v(xdut.xcore.ss))*1e3
set v10 = "$&vos"
alterparam iload=1m
reset
op
let vos = (v(xdut.fb) - v(xdut.xcore.ss))*1e3
set v1m = "$&vos"
alterparam iload=5m
reset
op
let vos = (v(xdut.fb) - v(xdut.xcore.ss))*1e3
set v5m = "$&vos"
* each op starts a new plot, so the three values are carried in variables
let vos_10u_mv = $v10
let vos_1m_mv = $v1m
let vos_5m_mv = $v5m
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
print vos_10u_mv vos_1m_mv vos_5m_mv dvos_mv
.endc
.end
