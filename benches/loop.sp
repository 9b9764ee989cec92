* loop: phase margin by Tian's two injections, at two break points, over load and code
* Break 1 is at the ea input (between the tap mux output FB and ea's INP, FBA); break 2 is in
* GATE (between ea's output GATEA and the pass gate GATE), which also opens the Ahuja inner
* loop through Cc, so a poorly damped inner loop shows there. At each break a 0 V source
* (series voltage injection) and a 0 A source into the forward node (current injection);
* the two runs of each break are written to loop_<load>_<code>_<break>_<run>.dat.
* Loads 10 uA, 100 uA, 1 mA, 5 mA (current sinks), codes 0, 16, 31. The post script
* (post_loop.py) computes T by Tian's formula and the margin at every crossing of |T| = 1.
* The load is a current sink that can't pull VOUT below 0 V, v(CTL)*tanh(V/50 mV): equal to
* v(CTL) at 1.2 V, and no false operating point with VOUT negative. One operating point is
* found at the start; each later point is reached by alter (trim sources, load, injection), so
* it starts from its neighbour: fresh operating points of the extracted ea at ff_hot, 1 mA and
* 5 mA needed transient operating points, and one of them failed.
* 100 GOhm from every node to ground (ngspice rshunt), at most 36 pA a node; VOUT reads
* 0.4 mV above a run with 1 TOhm (ss, 125 C). Without it a fresh operating point at tt,
* 125 C, 3.6 V fell back to a transient one; with 1 TOhm one at ss, 2.7 V, 125 C, 100 uA,
* code 31 failed outright.
.option rshunt=1e11
.include ../spice/begin_rail.spice
.include pins.spice
.param code=0 vddc=1.2
Vin VIN 0 {vdd}
* EN from a VDDC-level source through 2 kOhm, as the control logic's output cell drives it.
* A DC analysis (the operating point under the ac sweep) has no edge, so the source is DC.
Ven en_s 0 {vddc}
Ren en_s EN 2k
Xdut VIN 0 VDDC EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF VOUT FB FBA GATE GATEA begin_rail_core
Vpf FBA FB dc 0 ac 0
Ipf 0 FBA dc 0 ac 0
Vpg GATE GATEA dc 0 ac 0
Ipg 0 GATE dc 0 ac 0
Vctl CTL 0 10u
Bload VOUT 0 I=v(CTL)*tanh(v(VOUT)/0.05)
.control
set wr_singlescale
op
let vd = v(VDDC)
set vddc_v = "$&vd"
foreach cd 0 16 31
  * TRIM4..TRIM0 of code cd, each a VDDC-level bit
  let t4 = $vddc_v*floor($cd/16)
  let t3 = $vddc_v*(floor($cd/8)-2*floor($cd/16))
  let t2 = $vddc_v*(floor($cd/4)-2*floor($cd/8))
  let t1 = $vddc_v*(floor($cd/2)-2*floor($cd/4))
  let t0 = $vddc_v*($cd - 2*floor($cd/2))
  alter vtrim4 dc = $&t4
  alter vtrim3 dc = $&t3
  alter vtrim2 dc = $&t2
  alter vtrim1 dc = $&t1
  alter vtrim0 dc = $&t0
  foreach load 10u 100u 1m 5m
    alter vctl dc = $load
    alter vpf acmag = 1
    ac dec 40 0.1 1g
    wrdata loop_{$load}_{$cd}_fb_v.dat v(FBA) i(Vpf)
    alter vpf acmag = 0
    alter ipf acmag = 1
    ac dec 40 0.1 1g
    wrdata loop_{$load}_{$cd}_fb_i.dat v(FBA) i(Vpf)
    alter ipf acmag = 0
    alter vpg acmag = 1
    ac dec 40 0.1 1g
    wrdata loop_{$load}_{$cd}_gate_v.dat v(GATE) i(Vpg)
    alter vpg acmag = 0
    alter ipg acmag = 1
    ac dec 40 0.1 1g
    wrdata loop_{$load}_{$cd}_gate_i.dat v(GATE) i(Vpg)
    alter ipg acmag = 0
    op
    print v(VOUT) v(CTL) v(TRIM4) v(TRIM0)
  end
end
.endc
.end
