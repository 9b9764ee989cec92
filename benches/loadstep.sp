* loadstep: undershoot of VOUT for a 100 uA to 5 mA load step with 1 us edges, code 16
* 100 uA is a 12 kOhm resistor (present from the start, so VOUT is never pulled below 0 V);
* the step is a 4.9 mA current source with 1 us edges, rising at 20 us, falling at 30 us,
* after the start-up from an enable edge at 1 us. The post script takes the undershoot from
* the level just before the step to the least VOUT while the load is high.
* 100 GOhm from every node to ground (ngspice rshunt), at most 36 pA a node; VOUT reads
* 0.4 mV above a run with 1 TOhm (ss, 125 C). Without it a fresh operating point at tt,
* 125 C, 3.6 V fell back to a transient one; with 1 TOhm one at ss, 2.7 V, 125 C, 100 uA,
* code 31 failed outright.
.option rshunt=1e11
.include ../spice/begin_rail.spice
.include pins.spice
.param code=16 vddc=1.2
Vin VIN 0 {vdd}
Ven en_s 0 pwl(0 0 1u 0 1.002u {vddc})
Ren en_s EN 2k
Xdut VIN 0 VDDC EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF VOUT begin_rail
Rbase VOUT 0 12k
Istep VOUT 0 pwl(0 0 20u 0 21u 4.9m 30u 4.9m 31u 0)
.save v(VOUT)
.tran 2n 40u
.control
run
set wr_singlescale
wrdata loadstep.dat v(VOUT)
.endc
.end
