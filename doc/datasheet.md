# begin-rail datasheet

begin-rail is a trimmed 1.2 V low-dropout regulator hard macro on IHP SG13G2. It supplies 10 uA
to 5 mA from 2.7 to 3.6 V over -40 to 125 C into its own 600 pF cap_cmim output capacitor, and
settles within 2 % of its final output in less than 10 us after enable. An sg13_hv PMOS pass
device is driven by a PMOS-input folded-cascode error amplifier with Ahuja compensation. A
5-bit trim selects one of 32 taps of an rhigh divider, which sets a gain of 2 from a 0.6 V
reference at code 16. The code is chosen on the tester at 27 C, 3.3 V and 1 mA and is then
held. A beta-multiplier bias with its own start-up branch releases the pass gate and the
soft-start only once its current is up and VIN has passed a lockout level. EN and TRIM are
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

## Electrical characteristics

Every figure below is a simulation in ngspice with the kit's models, and all of them share
one view. Every leaf is a transistor schematic with junction areas and estimated wire loads,
except `ea`, which is simulated from its Magic layout as extracted (capacitance only, fingers
merged back by `layout/merge_fingers.py`). No figure of the analog tables comes from the
model. The runs are:

- **CI**: `.ci/run` on a clean clone at commit a112163, that is `signoff run` of
  `signoff/begin_rail.toml` and `signoff/ea.toml` at every corner, with 20 fixed-seed mismatch
  samples where a row asks.
- **X**: the crossing runs of doc/crossings.md (`make crossings` at commit 4138501), one run
  each without mismatch.
- **CI4**: `.ci/run` on a clean clone at commit c76aa75. Its figures equal those of CI for every
  row that both runs hold, and it adds the rows of the model and the control logic.
- **P**: `make plots` (`doc/plots.py`) on the circuit of commit a1bc1f8, whose decks differ
  only by the `.save` and `wrdata` lines that the plots read. Its figures at the three corners
  equal those of CI.

Corners are tt (tt, 3.3 V, 27 C, typical passives, VDDC 1.2 V), ss_cold (ss, 2.7 V, -40 C,
wcs passives, VDDC 1.08 V) and ff_hot (ff, 3.6 V, 125 C, bcs passives, VDDC 1.32 V). The
crossings are ss_hot, ff_cold, ss_fastrc and ff_slowrc (doc/crossings.md). Typical is tt.
Min and max are taken over the three corners unless the conditions name more. The trim code
is 16 where no trim is named, and every load is a current sink except the 240 Ohm of the
start-up runs.

### Output

| Parameter | Conditions | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| Output after trim | 10 uA to 5 mA, VIN 2.7/3.3/3.6 V, -40/27/125 C, no mismatch | 1.1990 | 1.2001 | 1.2059 | V | CI vout_trimmed |
| Output error after trim | as above | | 0.136 | 0.495 | % | CI vout_trimmed |
| Output error after trim | as above, at the four crossings | | | 0.549 | % | X |
| Output after trim, with mismatch | 20 samples at each corner, -40/125 C, 2.7/3.6 V, 10 uA to 5 mA | 1.1950 | | 1.2091 | V | CI vout_trimmed_mismatch |
| Output error after trim, with mismatch | as above | | | 0.759 | % | CI vout_trimmed_mismatch |
| Output before trim | code 16, 27 C, 3.3 V, 1 mA, 20 samples at tt | 1.1834 | 1.2026 (mean) | 1.2131 | V | CI trim |
| Output spread before trim | as above, one sigma | | 7.26 | | mV | CI trim |
| Trim step | 27 C, 3.3 V, 1 mA, codes 0 to 31 | 2.781 | | 3.231 | mV | CI trim_codes |
| Output at code 0 and code 31 | 27 C, 3.3 V, 1 mA | 1.1539 | | 1.2469 | V | CI trim_codes (tt) |
| Load regulation, VOUT(10 uA) - VOUT(5 mA) | held code, VIN 2.7/3.3/3.6 V, -40/27/125 C | 0.37 | 1.72 | 6.58 | mV | CI vout_trimmed |
| Line regulation, VOUT(3.6 V) - VOUT(2.7 V) | 10 uA, -40/27/125 C | 1.40 | 2.62 | 5.07 | mV | CI vout_trimmed |
| Line regulation, VOUT(3.6 V) - VOUT(2.7 V) | 5 mA, -40/27/125 C | -0.39 | -0.14 | 0.41 | mV | CI vout_trimmed |
| Output noise, 10 Hz to 100 kHz | .noise, VREF noiseless, 10 uA, 1 mA and 5 mA | 90 | 105 to 175 | 202 | uVrms | CI noise |

The load regulation is worst at ff_hot, 125 C and 3.6 V, where the output at 10 uA lies
5.9 mV above 1.2 V. At light load the output rises with VIN, by up to 5.1 mV from 2.7 to 3.6 V.

### Supply current

| Parameter | Conditions | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| Quiescent current from VIN | 10 uA load, tt only | | 28.7 | | uA | CI iq |
| Current from VDDC, enabled | 10 uA load, tt only | | 0.40 | | nA | CI iq |
| Power-down current, VIN + VDDC + VREF | EN low, 125 C at each corner's process and supply | 4.4 | 13.9 | 40.2 | nA | CI power_down |

### Stability and transients

| Parameter | Conditions | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| Phase margin | 10 uA to 5 mA, codes 0/16/31, loop broken at the ea input and at GATE | 58.7 | 60.9 | 63.6 | deg | CI phase_margin |
| Phase margin | as above, at the four crossings | 60.4 | | 62.8 | deg | X |
| Crossover frequency, break at the ea input | 10 uA | 189 | 218 | 234 | kHz | CI loop |
| Crossover frequency, break at the ea input | 5 mA | 681 | 735 | 772 | kHz | CI loop |
| Supply rejection at 1 kHz | 5 mA | 60.3 | 75.3 | 75.3 | dB | CI psrr |
| Supply rejection at 1 kHz | 5 mA, ss, 2.7 V, 125 C | 49.9 | | | dB | CI psrr_ss_hot |
| Supply rejection at 1 kHz | 5 mA, the four crossings, also at 125 C with each crossing's process and passives | 41.8 | | 81.0 | dB | X |
| Undershoot, step 100 uA to 5 mA | 1 us edges | 48.7 | 53.7 | 65.5 | mV | CI undershoot |
| Undershoot, step 100 uA to 5 mA | 1 us edges, the four crossings | 47.2 | | 67.6 | mV | X |
| Rise above the level after the step | as above | 35.6 | 51.0 | 82.7 | mV | CI loadstep |
| Dip below the level after the release, 5 mA to 100 uA | 1 us edges | 19.9 | 37.2 | 115.3 | mV | CI loadstep |
| Rise above the level at the release | 1 us edges | 28.9 | 33.9 | 34.4 | mV | CI loadstep |
| Settling to 1 % after the step | from the end of the edge | 1.89 | 2.24 | 2.47 | us | CI loadstep |
| Settling to 1 % after the release | from the end of the edge | 3.28 | 4.35 | 4.63 | us | CI loadstep |

### Start-up and VREF

| Parameter | Conditions | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| Start-up, EN to VOUT within 2 % | 240 Ohm load (5 mA), VREF through 10 kOhm | 3.71 | 4.80 | 7.49 | us | CI startup |
| Start-up, EN to VOUT within 2 % | as above, the four crossings | 4.29 | | 5.08 | us | X |
| Start-up overshoot | as above | 5.0 | 14.7 | 32.6 | mV | CI startup |
| Bias current to 90 % | from EN, and after a 100 us VIN ramp with EN high | 0.076 | 0.076 | 0.091 | us | CI bias_startup |
| EN to RUN at half VIN | 240 Ohm load | 0.346 | 0.356 | 0.470 | us | P startup |
| EN to SS at 98 % of its final value | 240 Ohm load, VREF through 10 kOhm | 1.94 | 2.68 | 3.73 | us | P startup |
| Supply lockout, VIN at which RUN is released | VIN ramp 0 to vdd in 100 us, EN high | 1.66 | 1.83 | 1.93 | V | CI bias_start |
| Supply lockout | as above, the four crossings | 1.61 | | 1.98 | V | X |
| Highest VOUT during a VIN ramp | 0 to vdd in 100 us, EN high, 10 uA | | 1.202 | 1.206 | V | CI vin_ramp_vout |
| Charge drawn from VREF at each enable | EN edge to 20 us, through 10 kOhm | 10.8 | 11.8 | 13.1 | pC | P startup |
| Peak current from VREF at enable | as above | 15.6 | 19.4 | 24.5 | uA | P startup |
| VREF current once settled, magnitude | average over 18 to 20 us, EN edge at 1 us | | 0.04 | 0.11 | nA | P startup |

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
| Testbench failures (random and directed sequences, runts on en_req, trim lock, reset test with no unknown output) | 0 of 1,512,693 checks | CI4 logic_bench, RTL in Icarus |
| Synchronised request to ready, 50 MHz | 10.02 us | CI4 logic bench |
| en_req edge to ready, 50 MHz | 10.054 us | CI4 logic bench |
| Routing violations after the stock flow | 0 | CI4 logic_route |
| Worst slack, slow library (1.08 V, 125 C), 50 MHz, 5 % derate | 0.584 ns | CI4 logic_slack_slow |
| Worst slack, fast library (1.32 V, -40 C), 50 MHz, 5 % derate | 0.128 ns | CI4 logic_slack_fast |
| ready after VOUT is within 2 % of its final value, 5 mA, rail_ctrl in Icarus through d_cosim driving EN through a kit buffer | 5.20 us at tt, 2.51 us at ss_cold | CI4 logic_ready_margin, schematic leaves with ea extracted |

The worst slack at both corners is a hold path. The flow runs on a 115 um square die; the stock
power grid needs about 55 um of core width.

## Output model

`python/begin_rail/model.py` gives the DC output as beta VOUT = VREF + Vos, where Vos is the
ea's input error at the load, corrected for the output and supply against its bench's point
through the loop gain and the line term, and beta is the divider and tap mux ratio at the
code. The output noise is the ea's input noise and the divider's noise at FB, added as powers
and divided by beta. The `model` bench simulates the divider and tap mux at codes 0, 16 and 31,
and ea with its bias, pass, sense and soft-start in a loop closed by an ideal ratio at 10 uA,
1 mA and 5 mA, at the row's corner. It then runs the model and simulates the whole macro at
the same nine points.

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| Largest DC output error of the model against the macro | 0.0014 mV | 0.0015 mV | 0.0019 mV | CI4 model_agreement |
| Output noise at 1 mA, code 16, model | 129.5 uVrms | 110.4 uVrms | 158.5 uVrms | CI4 model bench (model) |
| Output noise at 1 mA, code 16, macro's .noise | 126.4 uVrms | 106.0 uVrms | 156.2 uVrms | CI4 model bench |
| ea input error, 10 uA / 1 mA / 5 mA | 0.61 / -0.15 / -0.25 mV | 0.10 / -0.06 / -0.13 mV | 2.85 / -0.49 / -0.44 mV | CI4 model bench |
| Loop DC gain, 10 uA / 1 mA / 5 mA | 12,100 / 1.5e6 / 3.2e5 | 99,800 / 1.3e6 / 2.9e5 | 1,950 / 6.7e5 / 3.4e5 | CI4 model bench |

Because the ea's parameters come from a fixture that holds the same netlists, the agreement
shows how the model splits the output into its terms more than any simplified physics.
Through the model, 10,000 parts drawn from 30 mismatch samples at tt all trim within 1 %, with
a worst trimmed error of 0.634 % (`make trim-yield`, doc/trim_yield.md). That estimate does not
draw temperature or process.

## Start-up sequence

1. EN rises. The level shifter turns it into ENH/ENBH at VIN within 3 ns (CI ls_vddc).
2. The bias cell starts. Its current passes 90 % within 0.1 us of EN at every corner.
3. RUN rises when the bias current has passed half its final value and VIN is above the
   supply lockout (1.6 to 2.0 V over the corners and crossings). This is 0.35 to 0.47 us after
   EN. Before RUN the pass gate is held at VIN and the soft-start capacitor is held at 0 V.
4. RUN releases the gate pull-up and the discharge switch, and closes the series switch from
   VREF. SS then charges from VREF through the source impedance and the soft-start rhigh into
   about 20 pF of cmim, and reaches 98 % 1.9 to 3.7 us after EN (P, with 10 kOhm at VREF).
5. The loop drives VOUT to SS times the divider's gain (2 at code 16). VOUT lags the
   soft-start ramp, and is within 2 % of its final value 3.7 to 7.5 us after EN (CI), 1.8 to
   3.8 us after SS has reached 98 %. The overshoot is 5 to 33 mV.

When VIN ramps up slowly with EN already high, RUN waits for the lockout, and VOUT stays below
1.206 V (CI). Turn-off by EN low and re-enable shortly after have not been simulated. The
soft-start capacitor is discharged at every disable, so each enable draws its charge from VREF
again.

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
| tt | 11.8 pC | 19.4 uA |
| ss_cold | 13.1 pC | 15.6 uA |
| ff_hot | 10.8 pC | 24.5 uA |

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
of CI it chose codes 12 to 22.

## Plots

Every plot is made by `make plots` (P), which runs the benches through `signoff sim` into
`build/plots` and draws from the data that they write. The view is schematic leaves with `ea`
extracted, and each title names it with the corner. A full run took 14.6 minutes on two
cores, most of it in the 84 trim runs.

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

- **Output noise (stretch).** The integrated output noise is 90 to 202 uVrms over the corners
  and loads, against a stretch limit of 60 uVrms. It is worst at ff_hot and 10 uA. In the
  extracted amplifier at tt (P noise, shares by device role) the PMOS loads give 62 to 67 % of
  the noise power and the NMOS sinks 23 to 29 %, because their gm is about nine times that of
  the input pair (doc/failures.md 19); the input pair gives 4.3 to 4.7 %. Below about 1 kHz
  the density falls as 1/sqrt(f), so flicker noise dominates there (noise plot). The row is printed and gates
  nothing.
- **Offset change with load.** The amplifier's input offset moves by 0.18 to 2.61 mV between
  10 uA and 5 mA over 20 samples at tt, and by up to 5.67 mV at ff_slowrc, against a budget of
  0.75 mV (own row `ea_offset_load`). A trim at 1 mA cannot remove this part. It is included
  in the trimmed output with mismatch above, which stays within 1 %.
- **Dip after the load release.** After a 5 mA to 100 uA release with a 1 us edge the output
  first rises and then dips below its level, by 115 mV at ff_hot and 20 to 37 mV at the other
  corners, and settles to 1 % within 4.6 us (doc/failures.md 17). The cause is the filtered
  share of the pass current that biases the amplifier, whose change moves the cascode nodes
  and couples into GATE through the compensation capacitor.
- **Two design targets.** The ea's DC gain on its own is 50 to 63 dB over the corners against a
  target of 70 dB, and VOUT lags the soft-start by 1.8 to 3.8 us against a target of 0.5 us
  (doc/failures.md 30). No row fails on either.

The noise and the offset change stand in `signoff/pending`. The dip has no limit of its own
in the specification; `loadstep` prints it as `undershoot_release_mv`.
