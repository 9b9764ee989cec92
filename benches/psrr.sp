* psrr: supply rejection at 1 kHz, 5 mA load (a current sink: the operating point is regulated)
* VIN carries the AC stimulus; psrr_db = -20 log10 |VOUT/VIN| at 1 kHz. Code 16, EN high.
* vout_op_v, the operating point's output, shows that the rejection is that of a regulating loop.
* The load is a current sink that can't pull VOUT below 0 V, iload*tanh(V/50 mV): equal to
* iload at 1.2 V, and no false operating point with VOUT negative.
* 100 GOhm from every node to ground (ngspice rshunt), at most 36 pA a node; VOUT reads
* 0.4 mV above a run with 1 TOhm (ss, 125 C). Without it a fresh operating point at tt,
* 125 C, 3.6 V fell back to a transient one; with 1 TOhm one at ss, 2.7 V, 125 C, 100 uA,
* code 31 failed outright.
.option rshunt=1e11
.include ../spice/begin_rail.spice
.include pins.spice
.param code=16 vddc=1.2
Vin VIN 0 dc {vdd} ac 1
* EN from a VDDC-level source through 2 kOhm, as the control logic's output cell drives it.
* A DC analysis (the operating point under the ac sweep) has no edge, so the source is DC.
Ven en_s 0 {vddc}
Ren en_s EN 2k
Xdut VIN 0 VDDC EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF VOUT begin_rail
Bload VOUT 0 I=5m*tanh(v(VOUT)/0.05)
.control
op
let vout_op_v = v(VOUT)
print vout_op_v
ac dec 20 10 10meg
meas ac vout_db find vdb(VOUT) at=1k
let psrr_db = -vout_db
print psrr_db
* for doc/plots.py
wrdata psrr.dat v(VOUT)
.endc
.end
