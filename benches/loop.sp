* loop: phase margin by Tian's two injections, at two break points, over load and code
* Break 1 is at the ea input (between the tap mux output FB and ea's INP, FBA); break 2 is in
* GATE (between ea's output GATEA and the pass gate GATE), which also opens the Ahuja inner
* loop through Cc, so a poorly damped inner loop shows there. At each break a 0 V source
* (series voltage injection) and a 0 A source into the forward node (current injection);
* the two runs of each break are written to loop_<load>_<code>_<break>_<run>.dat.
* Loads 10 uA, 100 uA, 1 mA, 5 mA (current sinks), codes 0, 16, 31. The post script
* (post_loop.py) computes T by Tian's formula and the margin at every crossing of |T| = 1.
* The load is a current sink that can't pull VOUT below 0 V, iload*tanh(V/50 mV): equal to
* iload at 1.2 V, and no false operating point with VOUT negative.
* 100 GOhm from every node to ground (ngspice rshunt), at most 36 pA a node; VOUT reads
* 0.4 mV above a run with 1 TOhm (ss, 125 C). Without it a fresh operating point at tt,
* 125 C, 3.6 V fell back to a transient one; with 1 TOhm one at ss, 2.7 V, 125 C, 100 uA,
* code 31 failed outright.
.option rshunt=1e11
.include ../spice/begin_rail.spice
.include pins.spice
.param code=16 vddc=1.2 iload=10u vf=0 jf=0 vg=0 jg=0
Vin VIN 0 {vdd}
Ven EN 0 {vddc}
Xdut VIN 0 VDDC EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF VOUT FB FBA GATE GATEA begin_rail_core
Vpf FBA FB dc 0 ac {vf}
Ipf 0 FBA dc 0 ac {jf}
Vpg GATE GATEA dc 0 ac {vg}
Ipg 0 GATE dc 0 ac {jg}
Bload VOUT 0 I={iload}*tanh(v(VOUT)/0.05)
.control
set wr_singlescale
foreach load 10u 100u 1m 5m
  foreach cd 0 16 31
    alterparam iload=$load
    alterparam code=$cd
    alterparam vf=1
    alterparam jf=0
    alterparam vg=0
    alterparam jg=0
    reset
    ac dec 40 0.1 1g
    wrdata loop_{$load}_{$cd}_fb_v.dat v(FBA) i(Vpf)
    alterparam vf=0
    alterparam jf=1
    reset
    ac dec 40 0.1 1g
    wrdata loop_{$load}_{$cd}_fb_i.dat v(FBA) i(Vpf)
    alterparam jf=0
    alterparam vg=1
    reset
    ac dec 40 0.1 1g
    wrdata loop_{$load}_{$cd}_gate_v.dat v(GATE) i(Vpg)
    alterparam vg=0
    alterparam jg=1
    reset
    ac dec 40 0.1 1g
    wrdata loop_{$load}_{$cd}_gate_i.dat v(GATE) i(Vpg)
    op
    print v(VOUT)
    destroy all
  end
end
.endc
.end
