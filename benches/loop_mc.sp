* loop_mc: the loop cut down for mismatch samples, FB break only, code 16, 1 mA and 5 mA
* Tian's two injections at the ea input as in loop.sp, from 0.01 Hz so that a right-half-plane
* pole of a few Hz (design review W2) shows as a negative gain at the sweep's start. GATE is
* joined. The post script (post_loop_mc.py) prints the margin and the real part of T at 0.01 Hz;
* a loop with negative gain there gets a failing margin, not an error.
* The load is a current sink that can't pull VOUT below 0 V, v(CTL)*tanh(V/50 mV). The operating
* point is found at 10 uA and each load reached by alter, as in loop.sp.
* 100 GOhm from every node to ground (ngspice rshunt), at most 36 pA a node; VOUT reads
* 0.4 mV above a run with 1 TOhm (ss, 125 C). Without it a fresh operating point at tt,
* 125 C, 3.6 V fell back to a transient one; with 1 TOhm one at ss, 2.7 V, 125 C, 100 uA,
* code 31 failed outright.
.option rshunt=1e11
.include ../spice/begin_rail.spice
.include pins.spice
.param code=16 vddc=1.2
Vin VIN 0 {vdd}
* EN from a VDDC-level source through 2 kOhm, as the control logic's output cell drives it.
* A DC analysis (the operating point under the ac sweep) has no edge, so the source is DC.
Ven en_s 0 {vddc}
Ren en_s EN 2k
Xdut VIN 0 VDDC EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF VOUT FB FBA GATE GATE begin_rail_core
Vpf FBA FB dc 0 ac 0
Ipf 0 FBA dc 0 ac 0
Vctl CTL 0 10u
Bload VOUT 0 I=v(CTL)*tanh(v(VOUT)/0.05)
.control
set wr_singlescale
op
alter vctl dc = 100u
op
foreach load 1m 5m
  alter vctl dc = $load
  alter vpf acmag = 1
  ac dec 20 0.01 1g
  wrdata loop_{$load}_16_fb_v.dat v(FBA) i(Vpf)
  alter vpf acmag = 0
  alter ipf acmag = 1
  ac dec 20 0.01 1g
  wrdata loop_{$load}_16_fb_i.dat v(FBA) i(Vpf)
  alter ipf acmag = 0
  op
  print v(VOUT) v(CTL)
end
.endc
.end
