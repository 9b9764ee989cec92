* bias_start: bias cell start-up, from an enable edge and on a slow supply ramp
* A: bias loaded by its next stage (ea with the pass on GATE, inputs at 0.6 V, VOUT held at
*    1.2 V), VIN at vdd;
*    EN rises at 1 us (2 ns edge, 2 kOhm) into an ls, whose ENH/ENBH drive the bias.
* B: the same with EN high and VIN ramping from 0 to vdd over 0..100 us.
* C: the whole macro with EN high on the same VIN ramp (design review R5): VOUT must never
*    rise above 1.224 V while nothing but the bias and RUN hold GATE.
* 0 V sources read the bias output current (ISRC into ea). The post script gives
* t_start_us, the longer of A (from the edge to 90% of the final current) and B (from the
* end of the ramp to 90%, 0 if already there), and vout_ramp_max_v. From B it also prints
* vin_run_v, the supply at which RUN first reaches half of VIN once VIN has passed 1 V: the
* bias cell's supply lockout, which must hold RUN until ea can regulate and release it well
* below 2.7 V.
* 100 GOhm from every node to ground (ngspice rshunt), at most 36 pA a node; VOUT reads
* 0.4 mV above a run with 1 TOhm (ss, 125 C). Without it a fresh operating point at tt,
* 125 C, 3.6 V fell back to a transient one; with 1 TOhm one at ss, 2.7 V, 125 C, 100 uA,
* code 31 failed outright.
.option rshunt=1e11
.include ../spice/begin_rail.spice
.include pins.spice
.param code=16 vddc=1.2
* A
Vina VINA 0 {vdd}
Vena en_a 0 pwl(0 0 1u 0 1.002u {vddc})
Rena en_a ENA 2k
Xlsa VINA VDDC 0 ENA ENHA ENBHA ls
Xba VINA 0 ENHA ENBHA ISNKA ISRCA RUNA RUNBA PREA PREBA bias
Vma ISRCA ISRCA_ea 0
Xea_a VINA 0 inpa inpa GATEA_ VOUTA ISNKA ISRCA_ea PREA PREBA ea
Vinpa inpa 0 0.6
Vouta VOUTA 0 1.2
Xpa VINA 0 GATEA_ VOUTA RUNA pass
* B
Vinb VINB 0 pwl(0 0 100u {vdd})
Renb VDDC ENB 2k
Xlsb VINB VDDC 0 ENB ENHB ENBHB ls
Xbb VINB 0 ENHB ENBHB ISNKB ISRCB RUNB_ RUNBB PREB_ PREBB bias
Vmb ISRCB ISRCB_ea 0
Xea_b VINB 0 inpb inpb GATEB_ VOUTB ISNKB ISRCB_ea PREB_ PREBB ea
Vinpb inpb 0 0.6
Voutb VOUTB 0 1.2
Xpb VINB 0 GATEB_ VOUTB RUNB_ pass
* C
Vinc VINC 0 pwl(0 0 100u {vdd})
Renc VDDC ENC 2k
Xdut VINC 0 VDDC ENC TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF VOUTC begin_rail
Rloadc VOUTC 0 120k
.save i(Vma) i(Vmb) v(VOUTC) v(RUNA) v(VINB) v(RUNB_)
.tran 10n 120u
.control
run
set wr_singlescale
wrdata bias_start.dat i(Vma) i(Vmb) v(VOUTC) v(RUNA) v(VINB) v(RUNB_)
.endc
.end
