* pd: power-down current from all supplies (VIN, VDDC, VREF), EN low; the row sets 125 C
* A transient from the power-down operating point (latches settle there), averaged over
* 4..5 us. No load: VOUT is off.
.include ../spice/begin_rail.spice
.include pins.spice
.param code=16 vddc=1.2
Vin VIN 0 {vdd}
Ven en_s 0 0
Ren en_s EN 2k
Xdut VIN 0 VDDC EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF VOUT begin_rail
.save i(Vin) i(Vvddc) i(Vref) v(VOUT)
.tran 10n 5u
.meas tran iin avg i(Vin) from=4u to=5u
.meas tran iddc avg i(Vvddc) from=4u to=5u
.meas tran iref avg i(Vref) from=4u to=5u
.meas tran ipd_na param='(abs(iin)+abs(iddc)+abs(iref))*1e9'
.meas tran vout_pd_v avg v(VOUT) from=4u to=5u
.end
