* iq: quiescent current at a 10 uA load, 3.3 V, 27 C, typical; from a transient
* EN rises at 1 us; the 10 uA load is a current sink switched on at 15 us, once VOUT is up
* (a sink at 0 V would pull VOUT below ground). iq_ua is the average supply current from VIN
* over 25..30 us less the 10 uA delivered to the load; the VDDC current is printed apart.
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
Iload VOUT 0 pwl(0 0 15u 0 16u 10u)
.save v(VOUT) i(Vin) i(Vvddc)
.tran 5n 30u
.meas tran iin avg i(Vin) from=25u to=30u
.meas tran iddc avg i(Vvddc) from=25u to=30u
.meas tran vout_v avg v(VOUT) from=25u to=30u
.meas tran iq_ua param='(-iin - 10u)*1e6'
.meas tran iq_vddc_ua param='-iddc*1e6'
.end
