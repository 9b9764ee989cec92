* ls_vddc: the level shifter `ls` alone: Y follows A, then VDDC is lost; also VIN power-up with VDDC absent
* Part 1 (X1): VIN at {vdd}. A comes from a VDDC-level source through 2 kOhm with 2 ns edges, as
* the control logic's output cell would drive it: low to 2 us, high from 2 us. At 10 us VDDC
* falls to 0 V in 2 us and A falls with it (a logic output powered from VDDC); VDDC is absent
* from 12 us to 40 us and returns at 40 us (A high again). Y and YB each carry 0.2 pF, about
* the hv gates that one shifter drives.
* The architecture asks Y low and YB high whenever VDDC is absent, and no static current.
* Figures: y_a0_v, y_a1_v (Y with A low and high, VDDC present); tpd_rise_ns (A up to Y up,
* 50% points); i_vin_pres_na, i_vddc_pres_na (VDDC present, A high, 7.5 to 9.5 us);
* y_lost_v, yb_lost_v (at 38 us, 26 us after VDDC reached 0 V); i_vin_lost_na (30 to 38 us);
* t_fall_us (from VDDC falling through 0.5 V to Y falling through vdd/2; -1 when Y never fell
* in the window); y_back_v (Y at 58 us, VDDC and A back).
* Part 2 (X2): VIN rises 0 to {vdd} in 10 us with VDDC at 0 V: y_pwrup_v, yb_pwrup_v at 20 us.
* Models, temperature and the cell come from signoff; vdd and vddc from the corner. t_yf fails
* (ngspice prints an error) while Y never falls: a signoff row on this deck lists it in may_fail.
Vin VIN 0 {vdd}
Vddc VDDC 0 pwl(0 {vddc} 10u {vddc} 12u 0 40u 0 42u {vddc})
Va a_s 0 pwl(0 0 2u 0 2.002u {vddc} 10u {vddc} 12u 0 40u 0 42u {vddc})
Ra a_s A 2k
X1 VIN VDDC 0 A Y YB ls
Cy Y 0 0.2p
Cyb YB 0 0.2p
Vin2 VIN2 0 pwl(0 0 10u {vdd})
Vddc2 VDDC2 0 0
Ra2 VDDC2 A2 2k
X2 VIN2 VDDC2 0 A2 Y2 YB2 ls
Cy2 Y2 0 0.2p
Cyb2 YB2 0 0.2p
.save v(VIN) v(Y) v(YB) v(A) v(VDDC) i(Vin) i(Vddc) v(Y2) v(YB2)
.tran 2n 60u
.control
run
* thresholds from the supplies themselves ({vdd} is not read inside .control)
let vin_half = v(VIN)[0] / 2
let a_half = v(VDDC)[0] / 2
meas tran y_a0_v find v(Y) at=1.9u
meas tran y_a1_v find v(Y) at=9.5u
meas tran ta_up when v(A)=$&a_half rise=1
meas tran ty_up when v(Y)=$&vin_half rise=1
let tpd_rise_ns = (ty_up - ta_up) * 1e9
meas tran ivin_p avg i(Vin) from=7.5u to=9.5u
meas tran iddc_p avg i(Vddc) from=7.5u to=9.5u
let i_vin_pres_na = -ivin_p * 1e9
let i_vddc_pres_na = -iddc_p * 1e9
meas tran y_lost_v find v(Y) at=38u
meas tran yb_lost_v find v(YB) at=38u
meas tran ivin_l avg i(Vin) from=30u to=38u
let i_vin_lost_na = -ivin_l * 1e9
meas tran t_v05 when v(VDDC)=0.5 fall=1
* Y's fall is looked for between VDDC's fall and its return; a failed measure keeps the
* value set before it, so -1 stands for 'Y never fell'.
let t_yf = -1
meas tran t_yf when v(Y)=$&vin_half fall=1 from=10u to=40u
let t_fall_us = -1
if t_yf > 0
  let t_fall_us = (t_yf - t_v05) * 1e6
end
meas tran y_back_v find v(Y) at=58u
meas tran y_pwrup_v find v(Y2) at=20u
meas tran yb_pwrup_v find v(YB2) at=20u
echo "tpd_rise_ns = $&tpd_rise_ns"
echo "i_vin_pres_na = $&i_vin_pres_na"
echo "i_vddc_pres_na = $&i_vddc_pres_na"
echo "i_vin_lost_na = $&i_vin_lost_na"
echo "t_fall_us = $&t_fall_us"
.endc
.end
