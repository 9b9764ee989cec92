* noise: integrated output noise, 10 Hz to 100 kHz, by .noise, with a noiseless reference
* (VREF's source and its 10 kOhm are noiseless, pins.spice); VIN is the .noise input source
* (the output noise does not depend on which source is named). Code 16, EN high; printed at
* 10 uA, 1 mA and 5 mA of load (current sinks), each judged.
* The load is a current sink that can't pull VOUT below 0 V, iload*tanh(V/50 mV): equal to
* iload at 1.2 V, and no false operating point with VOUT negative.
* 1 TOhm from every node to ground (ngspice rshunt): the rhigh model's inner nodes leave the
* first Newton matrix singular, and without it ngspice falls back to transient operating points
* at -40 C and 125 C. It adds at most 3.6 pA to a node.
.option rshunt=1e12
.include ../spice/begin_rail.spice
.include pins.spice
.param code=16 vddc=1.2 iload=1m
Vin VIN 0 dc {vdd} ac 1
Ven EN 0 {vddc}
Xdut VIN 0 VDDC EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF VOUT begin_rail
Bload VOUT 0 I={iload}*tanh(v(VOUT)/0.05)
.control
foreach load 10u 1m 5m
  alterparam iload=$load
  reset
  noise v(VOUT) Vin dec 20 10 100k
  * the integrated-noise plot is the current one after noise
  let vn_uvrms = onoise_total*1e6
  print vn_uvrms
  destroy all
end
.endc
.end
