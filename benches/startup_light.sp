* startup_light: time from the enable edge until VOUT stays within 2% of its final value, 10 uA load
* As startup.sp with a 10 uA current sink in place of 240 Ohm. At light load only the load, the
* minimum load and the divider take away charge that the loop puts into the 600 pF, so an
* overshoot that 240 Ohm drains within a microsecond shows here. The sink falls to zero below
* about 50 mV (tanh knee), as a real current sink does, so it cannot pull VOUT below VSS while
* the macro is off.
.option rshunt=1e11
.include ../spice/begin_rail.spice
.include pins.spice
.param code=16 vddc=1.2
Vin VIN 0 {vdd}
Ven en_s 0 pwl(0 0 1u 0 1.002u {vddc})
Ren en_s EN 2k
Xdut VIN 0 VDDC EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF VOUT begin_rail
Bload VOUT 0 I = 10u * tanh(v(VOUT) / 0.05)
.save v(VOUT) v(xdut.xcore.run) v(xdut.xcore.isrc) v(xdut.xcore.xea.vbn) v(xdut.xcore.xea.vbp)
.tran 2n 20u
.control
run
set wr_singlescale
wrdata startup.dat v(VOUT)
wrdata startup_bias.dat v(xdut.xcore.run) v(xdut.xcore.isrc) v(xdut.xcore.xea.vbn) v(xdut.xcore.xea.vbp)
.endc
.end
