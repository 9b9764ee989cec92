* ground: ground current (VIN current less the load current) at 10 uA, 100 uA, 1 mA and 5 mA, code 16
* One DC sweep of the load, a current sink v(CTL)*tanh(V/50 mV) (equal to v(CTL) at 1.2 V, and
* no false operating point with VOUT negative), from 10 uA to 5 mA in 10 uA steps so that each
* point starts from its neighbour, as ea_offset.sp does. The load current is read through a 0 V
* source, so the figure holds the divider's current and none of the load's.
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
Vload VOUT load 0
Bload load 0 I=v(CTL)*tanh(v(load)/0.05)
.control
dc Vctl 10u 5m 10u
let ignd = (-i(Vin) - i(Vload))*1e6
* points 0, 9, 99 and 499 of the sweep are 10 uA, 100 uA, 1 mA and 5 mA
let load_10u_ua = i(Vload)[0]*1e6
let load_100u_ua = i(Vload)[9]*1e6
let load_1m_ua = i(Vload)[99]*1e6
let load_5m_ua = i(Vload)[499]*1e6
let vout_10u_v = v(VOUT)[0]
let vout_5m_v = v(VOUT)[499]
let ignd_10u_ua = ignd[0]
let ignd_100u_ua = ignd[9]
let ignd_1m_ua = ignd[99]
let ignd_5m_ua = ignd[499]
print load_10u_ua load_100u_ua load_1m_ua load_5m_ua vout_10u_v vout_5m_v
print ignd_10u_ua ignd_100u_ua ignd_1m_ua ignd_5m_ua
.endc
.end
