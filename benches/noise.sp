* noise: integrated output noise, 10 Hz to 100 kHz, by .noise, with a noiseless reference
* (VREF's source and its 10 kOhm are noiseless, pins.spice); VIN is the .noise input source
* (the output noise does not depend on which source is named). Code 16, EN high; printed at
* 10 uA, 1 mA and 5 mA of load (current sinks), each judged. The integrated plot of each load,
* with each device's part, goes to noise_<load>.txt; the post script prints the shares.
* The load is a current sink that can't pull VOUT below 0 V, iload*tanh(V/50 mV): equal to
* iload at 1.2 V, and no false operating point with VOUT negative.
* 100 GOhm from every node to ground (ngspice rshunt), at most 36 pA a node; VOUT reads
* 0.4 mV above a run with 1 TOhm (ss, 125 C). Without it a fresh operating point at tt,
* 125 C, 3.6 V fell back to a transient one; with 1 TOhm one at ss, 2.7 V, 125 C, 100 uA,
* code 31 failed outright.
.option rshunt=1e11
.include ../spice/begin_rail.spice
.include pins.spice
.param code=16 vddc=1.2 iload=1m
Vin VIN 0 dc {vdd} ac 1
* EN from a VDDC-level source through 2 kOhm, as the control logic's output cell drives it;
* the operating point under .noise is a DC analysis, so the source has no edge.
Ven en_s 0 {vddc}
Ren en_s EN 2k
Xdut VIN 0 VDDC EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF VOUT begin_rail
Bload VOUT 0 I={iload}*tanh(v(VOUT)/0.05)
.control
foreach load 10u 1m 5m
  alterparam iload=$load
  reset
  noise v(VOUT) Vin dec 20 10 100k 1
  * the integrated-noise plot is the current one after noise
  let vn_uvrms = onoise_total*1e6
  print vn_uvrms
  print all > noise_{$load}.txt
  * the spectral density, for doc/plots.py
  wrdata noise_spectrum_{$load}.dat noise1.onoise_spectrum
  destroy all
end
.endc
.end
