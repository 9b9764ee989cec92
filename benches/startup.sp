* startup: time from the enable edge until VOUT stays within 2% of its final value, 5 mA load
* The 5 mA load is 240 Ohm (a current sink can't draw 5 mA at 0 V). EN rises at 1 us with a
* 2 ns edge through 2 kOhm; VREF through 10 kOhm (pins.spice). Code 16. The post script
* measures settling, overshoot and peak from the saved VOUT, and how far ISRC, VBN and VBP
* still are from their final values when RUN rises (python/begin_rail/measure.py).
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
Rload VOUT 0 240
.save v(VOUT) v(EN) v(xdut.xcore.run) v(xdut.xcore.ss) i(Vref) v(xdut.xcore.isrc) v(xdut.xcore.xea.vbn) v(xdut.xcore.xea.vbp)
.tran 2n 20u
.control
run
set wr_singlescale
wrdata startup.dat v(VOUT)
wrdata startup_bias.dat v(xdut.xcore.run) v(xdut.xcore.isrc) v(xdut.xcore.xea.vbn) v(xdut.xcore.xea.vbp)
* for doc/plots.py
wrdata startup_pins.dat v(EN) v(xdut.xcore.run) v(xdut.xcore.ss) i(Vref)
.endc
.end
