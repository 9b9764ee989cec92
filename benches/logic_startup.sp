* logic_startup: rail_ctrl (Icarus through d_cosim) enables the macro; ready against VOUT
* rail_ctrl runs from a 50 MHz clock and drives EN through a kit buffer (sg13g2_buf_1) at VDDC,
* as its output cell would. en_req rises at 1 us, off the clock edges; the 5 mA load is 240 Ohm.
* Code 16 from the bench pins, which is trim_q's reset code. The post script measures ready
* against the time VOUT last entered 2% of its final value (python/begin_rail/measure.py).
.option rshunt=1e11
.include ../spice/begin_rail.spice
.include pins.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param code=16 vddc=1.2
Vin VIN 0 {vdd}
Xdut VIN 0 VDDC EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF VOUT begin_rail
Rload VOUT 0 240

* LOGIC INPUTS
Vclk clk_a 0 pulse(0 {vddc} 5n 1n 1n 9n 20n)
Vrst rst_a 0 pwl(0 0 0.5u 0 0.501u {vddc})
Vreq req_a 0 pwl(0 0 1.003u 0 1.004u {vddc})
Vlow low_a 0 0
Aadc [clk_a rst_a req_a low_a low_a low_a low_a low_a low_a low_a]
+ [clk rst_n en_req d4 d3 d2 d1 d0 we lock] adc
* One threshold: between two the bridge passes x, and 0-x-1 is two rising edges to Verilog.
.model adc adc_bridge in_low={0.5*vddc} in_high={0.5*vddc}

* RAIL_CTRL
Alogic [clk rst_n en_req d4 d3 d2 d1 d0 we lock] [ldo_en q4 q3 q2 q1 q0 ready] rail_ctrl
.model rail_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/rail_ctrl_pins.vvp"]

* OUTPUTS
Adac [ldo_en ready] [ldo_en_a ready_a] dac
.model dac dac_bridge out_low=0 out_high={vddc} t_rise=0.2n t_fall=0.2n
Xbuf EN ldo_en_a VDDC 0 sg13g2_buf_1

.save v(VOUT) v(EN) v(ready_a)
.tran 2n 20u
.control
run
set wr_singlescale
wrdata logic_startup.dat v(VOUT) v(ready_a) v(EN)
.endc
.end
