# begin-rail datasheet

begin-rail is a trimmed 1.2 V low-dropout regulator hard macro on IHP SG13G2. It supplies 10 uA
to 5 mA from 2.7 to 3.6 V over -40 to 125 C into its own 600 pF cap_cmim output capacitor, and
settles within 2 % of its final output in less than 10 us after enable. An sg13_hv PMOS pass
device is driven by a PMOS-input folded-cascode error amplifier with Ahuja compensation, whose
currents are fixed copies of the bias cell's; a 19 uA minimum load beside the pass device keeps
the loop stable at light load without a share of the load current in the amplifier. A
5-bit trim selects one of 32 taps of an rhigh divider, which sets a gain of 2 from a 0.6 V
reference at code 16. The code is chosen on the tester at 27 C, 3.3 V and 1 mA and is then
held. A beta-multiplier bias with its own start-up branch releases the pass gate and the
soft-start only once its current is up, VIN has passed a lockout level and the amplifier's bias
lines have settled. EN and TRIM are
1.2 V logic inputs, shifted to VIN inside the macro.

The control logic `rail_ctrl` sequences the enable and holds the trim code, and a Python model
predicts the DC output and its noise from block simulations. Both are described after the
analog characteristics.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VIN | supply | 2.7 to 3.6 V | Input supply of the pass device, the amplifier, the bias and the level shifters |
| VSS | ground | | Ground of the macro and of the output capacitor |
| VDDC | supply | 1.2 V | Supply of the logic that drives EN and TRIM. With VDDC absent the level shifters hold the macro disabled. |
| EN | input | VDDC | Enable, active high. Low cuts the bias, pulls the pass gate to VIN and discharges the soft-start. |
| TRIM4 to TRIM0 | input | VDDC | Trim code, TRIM4 the most significant bit. Code 16 is nominal and a higher code gives a higher output. |
| VREF | analog input | 0.6 V | Reference input, from a source of up to 10 kOhm. It draws only leakage in power-down. |
| VOUT | output | 1.2 V | Regulated output with the 600 pF capacitor on chip |

The port order of the subcircuit `begin_rail` (`spice/begin_rail.spice`) is the order of this
table, with TRIM4 first.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VIN | 2.7 | 3.3 | 3.6 | V |
| VDDC | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 125 | C |
| Load current | 0.01 | | 5 | mA |
| VREF | | 0.6 | | V |
| VREF source impedance | | | 10 | kOhm |

Every run feeds VREF from an ideal, noiseless 0.6 V source through 10 kOhm, and EN and TRIM
from VDDC-level sources through 2 kOhm with 2 ns edges. A lower VREF source impedance
shortens the soft-start and has not been simulated. No capacitor beyond the on-chip 600 pF has
been simulated on VOUT. TRIM has been simulated static only, and a code change while the
macro is enabled has not been simulated.

## Floorplan (estimate)

The macro is not drawn above its leaves yet, so its floorplan is an estimate. We use it for one
purpose: the lengths of the routes between blocks, whose capacitance the top level
`spice/begin_rail.spice` carries as estimated wire loads. No leaf's netlist holds these routes,
and the extracted `ea` holds only its own wiring.

The output capacitor sets the outline. `cout` is 73 cmim units of 74 um x 74 um (8.21 pF each at
1.5 fF/um2), about 0.40 mm2 of plates. At an 80 um pitch they form an array of 11 columns and
7 rows, 880 um x 560 um, with 4 of its 77 places free at the top right. The other blocks sit in a
strip 220 um high above the array, so the outline is about 880 um x 790 um (0.70 mm2). Sizes of
the undrawn blocks are estimated from their devices.

| Block | Size (um) | Place (x, y of the lower left corner, um) | Sized from |
|---|---|---|---|
| `cout` | 880 x 560 | 0, 0 | 73 cmim units, 80 um pitch |
| `softstart` | 160 x 125 | 10, 570 | 20 cmim units of 25.8 um at a 30 um pitch, the rhigh and two switches |
| `ls` x6 | 180 x 90 | 0, 700 | each cell about 60 um x 45 um (six 0.3/40 um diodes, two small cmim) |
| `divider` | 150 x 175 | 190, 570 | Ctop and Cbot, 19 cmim units of 25.8 um, over a string of 320 rhigh units |
| `tapmux` | 60 x 40 | 345, 640 | 62 hv NMOS of 1/0.5 um; it abuts the string |
| `ea` | 216.5 x 213.9 | 415, 570 | as drawn, turned so that GATE faces the pass and ISNK, ISRC, PRE and PREB face the bias |
| `bias` | 120 x 80 | 640, 700 | long-channel MOS, 900 um of rppd and 1050 um of rhigh folded, one small cmim |
| `pass` | 95 x 60 | 660, 575 | 150 um in 50 fingers of 3 um and the pull-up in their n-well ring, and the 1 x 240 um rppd minimum load folded in 8 bars |

EN, VDDC and TRIM4 to TRIM0 enter at the top left beside the level shifters, and VREF at the left
edge beside the soft-start. VIN enters at the top right. VOUT is the array's top plate, and the
pass and `ea` reach it along the strip's lower edge. The free places at the top right of the
array are kept for the protection blocks, with `ilim` beside the pass.

The routes below are Manhattan lengths between the ports. Metal2 of 0.3 um width gives about
0.075 fF/um over substrate (18 aF/um2 of area and 35 aF/um of fringe a side, from the kit's
Magic extraction rules) and about 0.1 fF/um with a neighbour at 1 um. FB runs between grounded
shields at 0.5 um, which gives about 0.15 fF/um. Each load is rounded up to 5 fF.

| Net | From, to | Length (um) | Load (fF) |
|---|---|---|---|
| GATE | `ea` to the pass, then the gate strap along its fingers | 90 + 75 | 20 |
| FB | tap mux to INP of `ea`, and back to Ctop and Cbot | 150, shielded | 25 |
| SS | soft-start to INN of `ea`, past the divider | 250 | 25 |
| ISNK, ISRC | bias to `ea` | 50 each | 5 each |
| RUN | bias to the pass pull-up, and to the soft-start | 300 + 400 | 70 |
| RUNB | bias to the soft-start | 400 | 40 |
| PRE, PREB | bias to `ea` | 50 each | 5 each |
| VREF | pin to the soft-start | 50 | 5 |
| ENH, ENBH | enable level shifter to the bias | 300 each | 30 each |
| D4 to D0, DB4 to DB0 | trim level shifters to the tap mux | 300 each | 30 each |

The tap lines T0 to T31 are under 30 um because the tap mux abuts the string, and EN and
TRIM4 to TRIM0 run less than 30 um from their pins to the level shifters. These loads are
below 3 fF and are left out. VIN, VOUT and VSS are wide buses whose capacitance does not
matter here. The pass's width sets the length of the gate strap, so the estimate must be repeated when the
pass is drawn. The strip above the array is 220 um high, which the drawn `ea` (213.9 um) still fits.

## Electrical characteristics

Every figure below is a simulation in ngspice with the kit's models, and all of them share
one view. Every leaf is a transistor schematic with junction areas and estimated wire loads,
except `ea`, which is simulated from its Magic layout as extracted (capacitance only, fingers
merged back by `layout/merge_fingers.py`). No figure of the analog tables comes from the
model. The runs are:

- **CI**: `.ci/run` on a clean clone at commit d0dec90 (4165 s on 8 cores), that is `signoff run` of
  `signoff/begin_rail.toml`, `signoff/crossings.toml` and `signoff/ea.toml` at every corner,
  with 20 fixed-seed mismatch samples where a row asks.
- **X**: the crossing runs of doc/crossings.md (`make crossings` and a `trim` run at the five
  crossings, on the same circuit), one run each without mismatch.
- **P**: `make plots` (`doc/plots.py`) on the same circuit. Its figures at the three corners
  equal those of CI.

Corners are tt (tt, 3.3 V, 27 C, typical passives, VDDC 1.2 V), ss_cold (ss, 2.7 V, -40 C,
wcs passives, VDDC 1.08 V) and ff_hot (ff, 3.6 V, 125 C, bcs passives, VDDC 1.32 V). The
crossings are ss_hot, ff_cold, ff_hot_low (ff, 2.7 V, 125 C, bcs passives), ss_fastrc and
ff_slowrc (doc/crossings.md). Typical is tt.
Min and max are taken over the three corners unless the conditions name more. The trim code
is 16 where no trim is named, and every load is a current sink except the 240 Ohm of the
start-up runs.

### Output

| Parameter | Conditions | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| Output after trim | 10 uA to 5 mA, VIN 2.7/3.3/3.6 V, -40/27/125 C, no mismatch | 1.1989 | 1.2002 | 1.2022 | V | CI vout_trimmed |
| Output error after trim | as above | | 0.067 | 0.186 | % | CI vout_trimmed |
| Output error after trim | as above, at the five crossings | | | 0.228 | % | X |
| Output after trim, with mismatch | 20 samples at each corner, -40/125 C, 2.7/3.6 V, 10 uA to 5 mA | 1.1972 | | 1.2039 | V | CI vout_trimmed_mismatch |
| Output error after trim, with mismatch | as above | | | 0.329 | % | CI vout_trimmed_mismatch |
| Output error after trim, with mismatch | ff, wcs passives, 3.6 V, 125 C, 20 samples | 0.171 | | 0.369 | % | CI vout_trimmed_ff_hot_wcs |
| Output before trim | code 16, 27 C, 3.3 V, 1 mA, 20 samples at tt | 1.1936 | 1.2005 (mean) | 1.2066 | V | CI trim |
| Output spread before trim | as above, one sigma | | 4.15 | | mV | CI trim |
| Trim codes chosen | as above | 14 | | 18 | | CI trim |
| Trim step | 27 C, 3.3 V, 1 mA, codes 0 to 31 | 2.78 | | | mV | CI trim_codes |
| Change of the ea's input offset, 10 uA to 5 mA | 20 samples at tt | 0.28 | | 0.63 | mV | CI ea_offset_load |
| Change of the ea's input offset, 10 uA to 5 mA | 20 samples at ff_slowrc | 1.61 | | 2.67 | mV | X |
| Output noise, 10 Hz to 100 kHz | .noise, VREF noiseless, 10 uA, 1 mA and 5 mA | 143 | 153 to 155 | 175 | uVrms | CI noise |

The output error after trim is worst at ff_hot, 125 C and 3.6 V, where the output at 10 uA
lies above its 1 mA level: there the loads and the output PMOS cascode keep only 20 to 40 mV
above their saturation voltage at the lightest load (doc/failures.md 43).

### Supply current

The quiescent current holds the 19 uA minimum load beside the pass device (62 kOhm of rppd at
1.2 V). No current of the amplifier follows the load, so the ground current is flat with load.

| Parameter | Conditions | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| Quiescent current from VIN | 10 uA load, tt only | | 49.4 | | uA | CI iq |
| Current from VDDC, enabled | 10 uA load, tt only | | 0.40 | | nA | CI iq |
| Power-down current, VIN + VDDC + VREF | EN low, 125 C at each corner's process and supply | 3.8 | 12.9 | 38.0 | nA | CI power_down |

Ground current (VIN current less the load current), code 16, CI ground:

| Load | ss_cold | tt | ff_hot | Unit |
|---|---|---|---|---|
| 10 uA | 39.1 | 49.4 | 65.6 | uA |
| 100 uA | 39.1 | 49.4 | 65.6 | uA |
| 1 mA | 39.1 | 49.4 | 65.5 | uA |
| 5 mA | 39.1 | 49.4 | 65.5 | uA |

### Stability and transients

| Parameter | Conditions | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| Phase margin | 10 uA to 5 mA, codes 0/16/31, loop broken at the ea input and at GATE | 53.7 | 58.4 | 58.4 | deg | CI phase_margin |
| Phase margin | as above, at the five crossings | 53.7 | | 59.6 | deg | X |
| Phase margin with mismatch | FB break, code 16, 1 mA and 5 mA, 20 samples at tt | 78.4 | | 80.4 | deg | CI loop_mc_pm |
| Crossover frequency, break at the ea input | 10 uA, code 16 | 250 | 288 | 310 | kHz | CI loop |
| Crossover frequency, break at the ea input | 5 mA, code 16 | 260 | 310 | 356 | kHz | CI loop |
| Supply rejection at 1 kHz | 5 mA | 46.7 | 58.5 | 70.4 | dB | CI psrr |
| Supply rejection at 1 kHz | 5 mA, ss, 2.7 V, 125 C | 63.1 | | | dB | CI psrr_ss_hot |
| Supply rejection at 1 kHz | 5 mA, ss, bcs passives, 2.7 V, 125 C, 20 samples | 58.2 | | 67.1 | dB | CI psrr_ss_hot_bcs |
| Supply rejection at 1 kHz | 5 mA, the five crossings | 44.1 | | 74.7 | dB | X |
| Undershoot, step 100 uA to 5 mA | 1 us edges | 83.9 | 90.8 | 109.2 | mV | CI undershoot |
| Undershoot, step 100 uA to 5 mA | 1 us edges, the five crossings | 79.5 | | 118.9 | mV | X |
| Rise above the level after the step | as above | 0 | 0 | 0 | mV | CI loadstep_rebound |
| Overshoot at the release, 5 mA to 100 uA | 1 us edges | 107.4 | 114.1 | 131.5 | mV | CI loadstep |
| Dip below the level after the release | 1 us edges | 0 | 0 | 5.5 | mV | CI loadstep_release_dip |
| Settling to 1 % after the step | from the end of the edge | 0.69 | 0.80 | 1.01 | us | CI loadstep |
| Settling to 1 % after the release | from the end of the edge | 0.79 | 0.87 | 1.07 | us | CI loadstep |

### Start-up and VREF

| Parameter | Conditions | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| Start-up, EN to VOUT within 2 % | 240 Ohm load (5 mA), VREF through 10 kOhm | 4.49 | 6.47 | 9.04 | us | CI startup |
| Start-up, EN to VOUT within 2 % | 10 uA load, VREF through 10 kOhm | 3.86 | 5.72 | 8.10 | us | CI startup_light |
| Start-up, EN to VOUT within 2 % | 240 Ohm, the five crossings | 4.17 | | 7.38 | us | X |
| Start-up, EN to VOUT within 2 % | 10 uA, the five crossings | 3.49 | | 6.43 | us | X |
| Start-up overshoot | 240 Ohm load | 0.0 | 0.0 | 0.02 | mV | CI startup |
| Start-up overshoot | 10 uA load | 0.0 | 0.0 | 4.6 | mV | CI startup_light |
| Start-up overshoot | 240 Ohm and 10 uA, the five crossings | 0.0 | | 5.2 | mV | X |
| Highest VOUT at start-up | 10 uA load | 1.2006 | 1.2008 | 1.2068 | V | CI startup_light_peak |
| Bias current to 90 % | from EN, and after a 100 us VIN ramp with EN high | 0.007 | 0.007 | 0.086 | us | CI bias_startup |
| EN to RUN at half VIN | 240 Ohm load | 1.22 | 1.30 | 1.62 | us | CI startup |
| Largest distance of ISRC, VBN, VBP from their final values at RUN | 10 uA load | 4.8 | 5.1 | 13.8 | % | CI startup_bias_at_run |
| EN to SS at 98 % of its final value | 240 Ohm load, VREF through 10 kOhm | 2.82 | 3.60 | 4.85 | us | P startup |
| Supply lockout, VIN at which RUN is released | VIN ramp 0 to vdd in 100 us, EN high | 1.67 | 1.85 | 1.95 | V | CI bias_start |
| Supply lockout | as above, the five crossings | 1.62 | | 2.00 | V | X |
| Highest VOUT during a VIN ramp | 0 to vdd in 100 us, EN high, 10 uA | | 1.202 | 1.203 | V | CI vin_ramp_vout |
| Charge drawn from VREF at each enable | EN edge to 20 us, through 10 kOhm | 11.1 | 12.1 | 13.2 | pC | P startup |
| Peak current from VREF at enable | as above | 15.6 | 19.7 | 25.3 | uA | P startup |
| VREF current once settled, magnitude | average over 18 to 20 us, EN edge at 1 us | | 0.05 | 0.06 | nA | P startup |

## Control logic rail_ctrl

`rtl/rail_ctrl.sv` runs from a clock of 1 to 50 MHz on the 1.2 V VDDC domain and drives EN and
TRIM4 to TRIM0 of the macro. Every flop is reset by rst_n.

| Port | Direction | Function |
|---|---|---|
| clk | input | 1 to 50 MHz |
| rst_n | input | Asynchronous reset, active low |
| en_req | input | Enable request, asynchronous; taken through a two-flop synchroniser |
| trim_d[4:0] | input | Trim code to write |
| trim_we | input | Writes trim_d into trim_q, until the lock |
| trim_lock | input | Locks trim_q until the next reset; a write in the same cycle is refused |
| ldo_en | output | To EN; one flop after the synchronised request |
| trim_q[4:0] | output | To TRIM4 to TRIM0; 16 after reset |
| ready | output | High after a count of 501 cycles from the synchronised request, and low one cycle before ldo_en falls |

The count of 501 cycles is 10.02 us at 50 MHz, so ready follows the 10 us start-up limit at
the highest clock, and a slower clock only lengthens it. ready is the AND of the synchronised
request and the count's flop, which lets it fall one cycle ahead of ldo_en. It should be
sampled with clk, since it can glitch at the one edge where the request falls as the count
completes.

| Figure | Value | Run |
|---|---|---|
| Testbench failures (random and directed sequences, runts on en_req, trim lock, reset test with no unknown output) | 0 of 1,512,693 checks | CI logic_bench, RTL in Icarus |
| Synchronised request to ready, 50 MHz | 10.02 us | CI logic bench |
| en_req edge to ready, 50 MHz | 10.054 us | CI logic bench |
| Routing violations after the stock flow | 0 | CI logic_route |
| Worst slack, slow library (1.08 V, 125 C), 50 MHz, 5 % derate | 0.584 ns | CI logic_slack_slow |
| Worst slack, fast library (1.32 V, -40 C), 50 MHz, 5 % derate | 0.128 ns | CI logic_slack_fast |
| ready after VOUT is within 2 % of its final value, 5 mA, rail_ctrl in Icarus through d_cosim driving EN through a kit buffer | 3.53 us at tt, 0.96 us at ss_cold | CI logic_ready_margin, schematic leaves with ea extracted |

The worst slack at both corners is a hold path. The flow runs on a 115 um square die; the stock
power grid needs about 55 um of core width.

## Output model

`python/begin_rail/model.py` gives the DC output as beta VOUT = VREF + Vos, where Vos is the
ea's input error at the load, corrected for the output and supply against its bench's point
through the loop gain and the line term, and beta is the divider and tap mux ratio at the
code. The output noise is the ea's input noise and the divider's noise at FB, added as powers
and divided by beta. The `model` bench simulates the divider and tap mux at codes 0, 16 and 31,
and ea with its bias, pass and soft-start in a loop closed by an ideal ratio at 10 uA,
1 mA and 5 mA, at the row's corner. It then runs the model and simulates the whole macro at
the same nine points.

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| Largest DC output error of the model against the macro | 0.0014 mV | 0.060 mV | 0.0019 mV | CI model_agreement |
| Output noise at 1 mA, code 16, model | 159.8 uVrms | 155.0 uVrms | 177.1 uVrms | CI model bench (model) |
| Output noise at 1 mA, code 16, macro's .noise | 153.0 uVrms | 143.1 uVrms | 173.0 uVrms | CI model bench |
| ea input error, 10 uA / 1 mA / 5 mA | 0.20 / -0.12 / -0.22 mV | 0.02 / -0.04 / -0.14 mV | 0.99 / -0.42 / -0.66 mV | CI model bench |
| Loop DC gain, 10 uA / 1 mA / 5 mA | 14,700 / 3.7e5 / 5.3e5 | 1.6e5 / 6.3e5 / 2.1e5 | 2,780 / 9.0e4 / 4.3e5 | CI model bench |

Because the ea's parameters come from a fixture that holds the same netlists, the agreement
shows how the model splits the output into its terms more than any simplified physics.
The trim yield through the model (`make trim-yield`, doc/trim_yield.md) was run on the
amplifier with the ISENSE share and has not been rerun on this one.

## Start-up sequence

1. EN rises. The level shifter turns it into ENH/ENBH at VIN within 3 ns (CI ls_vddc). In
   power-down the bias cell holds ISNK at VIN and ISRC at VSS, so the amplifier's mirrors and
   cascode replicas carry no current and start from the same state each time.
2. The bias cell starts. Its current passes 90 % within 0.1 us of EN at every corner.
3. PRE stays high until the bias current has passed half its final value and VIN is above the
   supply lockout (1.6 to 2.0 V over the corners and crossings). While PRE is high the bias cell
   adds three times the current of the ISRC line, and `ea` three times that of its VBP replica,
   each into a copy at about the same density, so both lines reach their levels about three
   times faster. The pass gate is held at VIN and the soft-start capacitor at 0 V.
4. PRE falls and ends the preset. RUN follows after the delay of CD, 1.2 to 1.6 us after EN
   (CI startup, t_run_us). At that moment ISRC, VBN and VBP are within 5.1 % of their final
   values at tt and ss_cold. At ff_hot ISRC is 14 % below and VBP 9 % above its final value
   (CI startup_bias_at_run), and at ff MOS, bcs passives, 2.7 V, 125 C (ff_hot_low) the lines
   are up to 25 % off (X): the preset ends on PRE, before RUN, and the lines then move at their
   own rate.
5. RUN releases the gate pull-up and the discharge switch, and closes the series switch from
   VREF. SS then charges from VREF through the source impedance and the soft-start rhigh into
   about 20 pF of cmim, and reaches 98 % 2.8 to 4.9 us after EN (P, with 10 kOhm at VREF).
6. The loop drives VOUT to SS times the divider's gain (2 at code 16). VOUT's ramp is limited
   by the amplifier's tail current into CC (about 0.2 V/us at ss_cold), so it lags SS. VOUT is
   within 2 % of its final value 4.5 to 9.0 us after EN with 240 Ohm and 3.9 to 8.1 us with
   10 uA (CI startup, startup_light). The overshoot is at most 4.6 mV, at ff_hot with 10 uA
   (1.2068 V), and at most 0.02 mV at the other corners and with 240 Ohm. At the five
   crossings it is at most 5.2 mV, at ff_hot_low with 10 uA (1.2056 V, settled in 3.49 us),
   and at most 0.02 mV with 240 Ohm (X); over 5 mismatch samples at ff_hot_low, 10 uA it is
   4.0 to 5.9 mV (CI startup_light_peak_ff_hot_low).

When VIN ramps up slowly with EN already high, RUN waits for the lockout, and VOUT stays below
1.203 V (CI). EN low for 3 us and high again, with a 2 ns edge through 2 kOhm at 10 uA and
5 mA, ran through at tt, ss_cold, ff_hot and ff_hot_low, with at most 7 mV of overshoot after
the re-enable (one-off runs of the start-up bench, not a row). The soft-start capacitor is
discharged at every disable, so each enable draws its charge from VREF again.

![Start-up at the three corners](startup.png)

The start-up plot is from P (`benches/startup.sp`, tt, ss_cold and ff_hot, schematic leaves
with `ea` extracted).

## VREF interface

In power-down VREF sees the drain of the soft-start's open series switch and draws only
leakage. At each enable it charges the soft-start capacitor to 0.6 V, and once SS has settled
it sees the amplifier's MOS input and leakage alone. The reference may have a source
impedance of up to 10 kOhm and must supply the following charge at each enable. We measured
it in P as the integral of the current through the 10 kOhm source from 0.5 us before the EN
edge to 20 us (`doc/plots.py`, from `startup_pins.dat` of each run).

| Corner | Charge per enable | Peak current |
|---|---|---|
| tt | 12.2 pC | 19.5 uA |
| ss_cold | 13.2 pC | 15.6 uA |
| ff_hot | 10.9 pC | 24.3 uA |

This agrees with 20 pF times 0.6 V at typical cmim (12 pC), scaled by the cmim corner. A
reference that cannot supply this charge within about 3 us will lengthen the start-up.

## Trim procedure

The code is chosen once on the tester by `python/begin_rail/trim.py` and then held for every
other condition. The conditions are 27 C, VIN 3.3 V, VDDC 1.2 V, a 1 mA load and VREF at
0.6 V.

1. Set code 16 and measure VOUT.
2. The procedure predicts the output at every code from the divider's design gains
   (`python/begin_rail/design.py`) and names the code whose prediction lies nearest 1.2 V.
3. Set that code and measure VOUT again.
4. The procedure moves one code towards 1.2 V if the prediction from the second measurement
   says the neighbour is nearer, and otherwise keeps the code.

The command is `python -m begin_rail.trim FILE`, with one measurement a line as `CODE VOLTS`.
With the code-16 line alone it prints `measure N`, and with the second line too it prints
`code N`, the code to hold. A missing, garbled or out-of-range measurement, a code outside 0 to
31 or an output that no code can bring to 1.2 V ends with exit status 2. The `trim` bench runs
this procedure on the transistor netlist inside one mismatch draw. Over the 20 mismatch samples
of CI at tt it chose codes 14 to 18.

## Plots

Every plot is made by `make plots` (P), which runs the benches through `signoff sim` into
`build/plots` and draws from the data that they write. The view is schematic leaves with `ea`
extracted, and each title names it with the corner.

| Plot | Bench | Corners |
|---|---|---|
| Start-up (above) | `startup` | tt, ss_cold, ff_hot |
| Load step | `loadstep` | tt, ss_cold, ff_hot |
| Loop gain and phase at 10 uA and 5 mA, code 16, both loop breaks | `loop` | tt |
| Supply rejection at 5 mA | `psrr` | tt, ss_cold, ff_hot, and ss at 2.7 V, 125 C |
| Output noise density at 10 uA, 1 mA and 5 mA | `noise` | tt |
| Trimmed output over temperature | `trim` without mismatch, at -40, -15, 10, 27, 60, 95 and 125 C and at 2.7, 3.3 and 3.6 V | process and passives of tt, ss_cold, ff_hot |

![Load step 100 uA to 5 mA and back](loadstep.png)

![Loop gain and phase at 10 uA and 5 mA, tt](loop.png)

![Supply rejection at 5 mA](psrr.png)

![Output noise density, tt](noise.png)

![Trimmed output over temperature](trim_temperature.png)

In the trimmed-output plot the code is chosen at 27 C, 3.3 V and 1 mA at each process and then
held. It stays at 16 without mismatch. The drawn `ea` is shown in `doc/ea_layout.png`.

## What is not met

- **Output noise (stretch).** The integrated output noise is 143 to 175 uVrms over the corners
  and loads, against a stretch limit of 60 uVrms, worst at ff_hot. At tt the amplifier's PMOS
  loads give 50 % of the noise power, its NMOS sinks 22 %, the bias cell 19 % and the input
  pair 5 % (CI noise, shares by device role with the degeneration resistors). In this topology
  the loop fixes gm_c/gm1 and the GATE ceiling keeps the loads near weak inversion, so their
  noise stays far above the pair's (design review P1). The row is printed and gates nothing.
- **Phase margin aim.** The row (45 deg) is met with 53.7 deg at ff_hot, 10 uA, against a
  design aim of 55 deg with the extracted amplifier (doc/failures.md 41).
- **Start-up time aim and the bias at RUN.** The start-up row (10 us) is met with 9.04 us at
  ss_cold, 5 mA, against a design aim of 8 us: VOUT's ramp is limited by the tail current into
  CC, and RUN waits 1.6 us there for the amplifier's bias. At the fast corners the bias lines
  are still 9 to 25 % off their final values when RUN rises (step 4 of the start-up sequence),
  which costs at most 5.2 mV of start-up overshoot, at ff_hot_low with 10 uA (X; doc/failures.md
  44, 45).
- **Offset change with load at ff_slowrc.** Up to 2.67 mV between 10 uA and 5 mA at ff MOS,
  wcs passives, 3.6 V, 125 C, against 0.63 mV at tt (doc/failures.md 43). The trimmed output
  with mismatch there stays within 0.37 %.
- **Operating point at 2.7 V.** A fresh DC operating point of the enabled macro at VIN 2.7 V
  with the extracted `ea` fails Newton and gmin stepping at some loads (tt, 100 uA; ss_cold,
  1 mA) and needs ngspice's transient fallback (`optran 1 1 1 10n 30u 0` in the benches),
  which reaches the regulating state at about 25 s a point; a sweep that starts from a
  converged neighbour does not need it (doc/failures.md 45).
- **Overshoot at the load release.** A 5 mA to 100 uA release with a 1 us edge lifts the output
  by 107 to 132 mV (9 to 11 %) for about 1 us. There is no limit on it in the specification.
- **Two design targets of the first budget.** The ea's DC gain on its own and the loop lag at
  start-up are not rows (doc/failures.md 30); `ea_rise` gives the gain of the drawn amplifier.

The noise, the phase margin aim, the start-up aim, the bias at RUN and the CI time that the
operating point costs stand in `signoff/pending`.
