v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}

T {ea: sg13_hv PMOS-input folded cascode, GATE rises with INP (FB on INP, SS on INN).
Ahuja compensation: CC from VOUT into X2, the source of the output-side NMOS cascode MNC2.
Every current is a fixed copy of the bias cell's ISNK (tail, VBN replica) or ISRC (NB: sinks, VBP replica); nothing follows the load.
The light-load bound (p2 ~ gm_pass*CC/(C_gate*C_L) above twice the crossover) and the inner-loop bound at 5 mA
(gm_pass*CC^2/(C_L*C_gate*gm_c) <= 0.7) fix gm_c/gm1; the 19 uA minimum load in pass lifts gm_pass at light load, so gm_c
needs 9 uA a branch. Sinks and loads carry rppd degeneration, wide and long, so their referred mismatch stays near the pair's.
While PRE is high, MNPBK and a 3 x copy of the VBP replica stack preset VBP at its own level with four times MNPB's current.} -400 -900 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=INP}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=INN}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=GATE}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VOUT}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=ISNK}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=ISRC}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=PRE}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=PREB}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPB l=10u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ISNK}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ISNK}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VIN}
T {MPB 5/10: reference diode, ISNK (1.15 uA at tt) from the bias cell} 60 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPT l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=VIN}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=ISNK}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VIN}
T {MPT 4/10: tail 0.8 x ISNK (0.92 uA): gm1 about 8.8 uS, and I_tail/CC 0.27 V/us at ss_cold for the start-up ramp} 60 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MP1 l=5u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 20 430 0 0 {name=l11 lab=X1}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=TAIL}
T {MP1 60/5: input pair near weak inversion, 300 um2 (0.26 mV a device); own well at TAIL} 60 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MP2 l=5u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l13 lab=TAIL}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 20 630 0 0 {name=l15 lab=X2}
C {lab_pin.sym} 20 600 0 0 {name=l16 lab=TAIL}
T {MP2 60/5: input pair, matched to MP1} 60 580 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MNB l=11u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l17 lab=ISRC}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=ISRC}
C {lab_pin.sym} 20 830 0 0 {name=l19 lab=SB}
C {lab_pin.sym} 20 800 0 0 {name=l20 lab=VSS}
T {MNB 8/11: sink reference diode on ISRC (1.15 uA), RB under it at the sinks' degeneration} 60 780 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=MNS1 l=11u w=68u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l21 lab=X1}
C {lab_pin.sym} 680 0 0 0 {name=l22 lab=ISRC}
C {lab_pin.sym} 720 30 0 0 {name=l23 lab=S1}
C {lab_pin.sym} 720 0 0 0 {name=l24 lab=VSS}
T {MNS1 68/11: sink 8.5 x MNB (9.8 uA); long, 750 um2, over RS1} 760 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 700 200 0 0 {name=MNS2 l=11u w=68u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l25 lab=X2}
C {lab_pin.sym} 680 200 0 0 {name=l26 lab=ISRC}
C {lab_pin.sym} 720 230 0 0 {name=l27 lab=S2}
C {lab_pin.sym} 720 200 0 0 {name=l28 lab=VSS}
T {MNS2 68/11: sink, matched to MNS1} 760 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 700 400 0 0 {name=MNC1 l=1u w=36u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l29 lab=Y1}
C {lab_pin.sym} 680 400 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} 720 430 0 0 {name=l31 lab=X1}
C {lab_pin.sym} 720 400 0 0 {name=l32 lab=VSS}
T {MNC1 36/1: NMOS cascode, diode side, matched to MNC2} 760 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 700 600 0 0 {name=MNC2 l=1u w=36u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l33 lab=GATE}
C {lab_pin.sym} 680 600 0 0 {name=l34 lab=VBN}
C {lab_pin.sym} 720 630 0 0 {name=l35 lab=X2}
C {lab_pin.sym} 720 600 0 0 {name=l36 lab=VSS}
T {MNC2 36/1: output cascode and Ahuja current buffer, gm_c 0.17 mS at every load (tt)} 760 580 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 700 800 0 0 {name=MPL1 l=5u w=280u ng=28 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 770 0 0 {name=l37 lab=P1}
C {lab_pin.sym} 680 800 0 0 {name=l38 lab=Y1}
C {lab_pin.sym} 720 830 0 0 {name=l39 lab=Z1}
C {lab_pin.sym} 720 800 0 0 {name=l40 lab=VIN}
T {MPL1 280/5: load near weak inversion for a low Vdsat (GATE at VIN - 0.46 V, ff_hot, 10 uA), 1400 um2 against mismatch} 760 780 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MPL2 l=5u w=280u ng=28 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l41 lab=P2}
C {lab_pin.sym} 1380 0 0 0 {name=l42 lab=Y1}
C {lab_pin.sym} 1420 30 0 0 {name=l43 lab=Z2}
C {lab_pin.sym} 1420 0 0 0 {name=l44 lab=VIN}
T {MPL2 280/5: load, matched to MPL1} 1460 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1400 200 0 0 {name=MPC1 l=1.5u w=150u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l45 lab=Z1}
C {lab_pin.sym} 1380 200 0 0 {name=l46 lab=VBP}
C {lab_pin.sym} 1420 230 0 0 {name=l47 lab=Y1}
C {lab_pin.sym} 1420 200 0 0 {name=l48 lab=VIN}
T {MPC1 150/1.5: PMOS cascode of the wide-swing mirror (load gates on Y1)} 1460 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1400 400 0 0 {name=MPC2 l=1.5u w=150u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l49 lab=Z2}
C {lab_pin.sym} 1380 400 0 0 {name=l50 lab=VBP}
C {lab_pin.sym} 1420 430 0 0 {name=l51 lab=GATE}
C {lab_pin.sym} 1420 400 0 0 {name=l52 lab=VIN}
T {MPC2 150/1.5: output PMOS cascode, weak inversion for the GATE ceiling} 1460 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1400 600 0 0 {name=MPNB l=10u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l53 lab=VIN}
C {lab_pin.sym} 1380 600 0 0 {name=l54 lab=ISNK}
C {lab_pin.sym} 1420 630 0 0 {name=l55 lab=VBN}
C {lab_pin.sym} 1420 600 0 0 {name=l56 lab=VIN}
T {MPNB 2.5/10: 0.5 x ISNK into the NMOS cascode bias} 1460 580 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1400 800 0 0 {name=MNBC l=4u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l57 lab=VBN}
C {lab_pin.sym} 1380 800 0 0 {name=l58 lab=VBN}
C {lab_pin.sym} 1420 830 0 0 {name=l59 lab=RN}
C {lab_pin.sym} 1420 800 0 0 {name=l60 lab=VSS}
T {MNBC 0.6/4: cascode copy at a high current density: VBN - V(RN) exceeds Vgs(MNC) by the sinks' margin} 1460 780 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MNBR l=8u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l61 lab=RN}
C {lab_pin.sym} 2080 0 0 0 {name=l62 lab=VBN}
C {lab_pin.sym} 2120 30 0 0 {name=l63 lab=SR}
C {lab_pin.sym} 2120 0 0 0 {name=l64 lab=VSS}
T {MNBR 1.5/8: self-cascode foot on RBR; its gate on VBN, not NB, so VBN cannot rail while the sink gates charge at start-up} 2160 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2100 200 0 0 {name=MNPB l=11u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l65 lab=VBP}
C {lab_pin.sym} 2080 200 0 0 {name=l66 lab=ISRC}
C {lab_pin.sym} 2120 230 0 0 {name=l67 lab=SP}
C {lab_pin.sym} 2120 200 0 0 {name=l68 lab=VSS}
T {MNPB 8/11: 1 x ISRC out of the PMOS cascode bias, over RPB} 2160 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2100 400 0 0 {name=MPBR l=3u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l69 lab=PR}
C {lab_pin.sym} 2080 400 0 0 {name=l70 lab=VBP}
C {lab_pin.sym} 2120 430 0 0 {name=l71 lab=RP}
C {lab_pin.sym} 2120 400 0 0 {name=l72 lab=VIN}
T {MPBR 4/3: self-cascode head in triode, gate on VBP: about 0.1 V, so Z1, Z2 sit 20 to 60 mV above the loads' Vdsat (ff_hot to ss_cold). A load copy with its gate on Y1 let VBP latch low after enable} 2160 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2100 600 0 0 {name=MPBC l=1.5u w=4.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l73 lab=RP}
C {lab_pin.sym} 2080 600 0 0 {name=l74 lab=VBP}
C {lab_pin.sym} 2120 630 0 0 {name=l75 lab=VBP}
C {lab_pin.sym} 2120 600 0 0 {name=l76 lab=VIN}
T {MPBC 4.6/1.5: cascode copy at four times the density of MPC} 2160 580 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 2800 0 0 0 {name=RB w=0.5u l=350u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -30 0 0 {name=l77 lab=SB}
C {lab_pin.sym} 2800 30 0 0 {name=l78 lab=VSS}
T {RB 0.5 x 350 um rppd: 0.21 V at 1.15 uA, the sinks' degeneration voltage} 2860 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 2800 200 0 0 {name=RS1 w=4u l=336u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 170 0 0 {name=l79 lab=S1}
C {lab_pin.sym} 2800 230 0 0 {name=l80 lab=VSS}
T {RS1 4 x 336 um rppd (22 kOhm, 0.21 V): sink degeneration, wide for 0.05 % mismatch. It also raises the sinks' output resistance: 0.15 V left the offset moving 0.53 mV from 10 uA to 5 mA, 0.21 V 0.39 mV} 2860 180 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 2800 400 0 0 {name=RS2 w=4u l=336u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 370 0 0 {name=l81 lab=S2}
C {lab_pin.sym} 2800 430 0 0 {name=l82 lab=VSS}
T {RS2 4 x 336 um rppd: matched to RS1} 2860 380 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 2800 600 0 0 {name=RBR w=0.5u l=700u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 570 0 0 {name=l83 lab=SR}
C {lab_pin.sym} 2800 630 0 0 {name=l84 lab=VSS}
T {RBR 0.5 x 700 um rppd: the degeneration voltage in the VBN replica} 2860 580 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 2800 800 0 0 {name=RPB w=0.5u l=350u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 770 0 0 {name=l85 lab=SP}
C {lab_pin.sym} 2800 830 0 0 {name=l86 lab=VSS}
T {RPB 0.5 x 350 um rppd: degeneration of MNPB, as RB} 2860 780 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 2800 1000 0 0 {name=RL1 w=4u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 970 0 0 {name=l87 lab=VIN}
C {lab_pin.sym} 2800 1030 0 0 {name=l88 lab=P1}
T {RL1 4 x 100 um rppd (6.5 kOhm, 0.06 V): load degeneration, as much as the GATE ceiling leaves at ff_hot} 2860 980 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 2800 1200 0 0 {name=RL2 w=4u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 1170 0 0 {name=l89 lab=VIN}
C {lab_pin.sym} 2800 1230 0 0 {name=l90 lab=P2}
T {RL2 4 x 100 um rppd: matched to RL1} 2860 1180 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 2800 1400 0 0 {name=RLR w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 1370 0 0 {name=l91 lab=VIN}
C {lab_pin.sym} 2800 1430 0 0 {name=l92 lab=PR}
T {RLR 0.5 x 100 um rppd: the load degeneration in the VBP replica} 2860 1380 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 3500 0 0 0 {name=CC1 model=cap_cmim w=22.2e-6 l=22.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 -30 0 0 {name=l93 lab=X2}
C {lab_pin.sym} 3500 30 0 0 {name=l94 lab=VOUT}

C {sg13g2_pr/cap_cmim.sym} 3500 200 0 0 {name=CC2 model=cap_cmim w=22.2e-6 l=22.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 170 0 0 {name=l95 lab=X2}
C {lab_pin.sym} 3500 230 0 0 {name=l96 lab=VOUT}

C {sg13g2_pr/cap_cmim.sym} 3500 400 0 0 {name=CC3 model=cap_cmim w=22.2e-6 l=22.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 370 0 0 {name=l97 lab=X2}
C {lab_pin.sym} 3500 430 0 0 {name=l98 lab=VOUT}
T {CC1..CC3 22.2 x 22.2 um cmim, 2.2 pF in all, VOUT into X2: where the light-load bound (ff_hot, 10 uA) and the inner-loop bound (ss_cold, 5 mA) leave equal margins with the drawn ea} 3560 -60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 4200 0 0 0 {name=MNPBK l=11u w=24u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 0 {name=l99 lab=VBP}
C {lab_pin.sym} 4180 0 0 0 {name=l100 lab=KPG}
C {lab_pin.sym} 4220 30 0 0 {name=l101 lab=SPK}
C {lab_pin.sym} 4220 0 0 0 {name=l102 lab=VSS}
T {MNPBK 24/11: 3 x MNPB over RPBK while PRE is high; its gate is switched, so no drain switch pulls channel charge out of VBP} 4260 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 4200 200 0 0 {name=MSPK l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 170 0 0 {name=l103 lab=KPG}
C {lab_pin.sym} 4180 200 0 0 {name=l104 lab=PRE}
C {lab_pin.sym} 4220 230 0 0 {name=l105 lab=ISRC}
C {lab_pin.sym} 4220 200 0 0 {name=l106 lab=VSS}
T {MSPK: MNPBK's gate on ISRC while PRE is high} 4260 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 4200 400 0 0 {name=MSPD l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 370 0 0 {name=l107 lab=KPG}
C {lab_pin.sym} 4180 400 0 0 {name=l108 lab=PREB}
C {lab_pin.sym} 4220 430 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 4220 400 0 0 {name=l110 lab=VSS}
T {MSPD: MNPBK off once PREB is high; weak, so it cannot pull ISRC down while PRE still falls} 4260 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 4200 600 0 0 {name=MPBRK l=3u w=12u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 570 0 0 {name=l111 lab=PRK}
C {lab_pin.sym} 4180 600 0 0 {name=l112 lab=VBP}
C {lab_pin.sym} 4220 630 0 0 {name=l113 lab=RPK}
C {lab_pin.sym} 4220 600 0 0 {name=l114 lab=VIN}
T {MPBRK 12/3: 3 x MPBR; its gate stays on VBP, so that RPK is never left floating between two off devices} 4260 580 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 4200 800 0 0 {name=MPBCK l=1.5u w=13.8u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 770 0 0 {name=l115 lab=RPK}
C {lab_pin.sym} 4180 800 0 0 {name=l116 lab=KCG}
C {lab_pin.sym} 4220 830 0 0 {name=l117 lab=VBP}
C {lab_pin.sym} 4220 800 0 0 {name=l118 lab=VIN}
T {MPBCK 13.8/1.5: 3 x MPBC; with MPBRK and RLRK the stack carries MNPBK's current at VBP's own level} 4260 780 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 4200 1000 0 0 {name=MSCK l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 970 0 0 {name=l119 lab=VBP}
C {lab_pin.sym} 4180 1000 0 0 {name=l120 lab=PREB}
C {lab_pin.sym} 4220 1030 0 0 {name=l121 lab=KCG}
C {lab_pin.sym} 4220 1000 0 0 {name=l122 lab=VIN}
T {MSCK: MPBCK's gate on VBP while PREB is low} 4260 980 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 4200 1200 0 0 {name=MSCU l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1170 0 0 {name=l123 lab=VIN}
C {lab_pin.sym} 4180 1200 0 0 {name=l124 lab=PRE}
C {lab_pin.sym} 4220 1230 0 0 {name=l125 lab=KCG}
C {lab_pin.sym} 4220 1200 0 0 {name=l126 lab=VIN}
T {MSCU: MPBCK off once PRE is low; weak, so it cannot pull VBP up while PREB still rises} 4260 1180 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 4900 0 0 0 {name=RPBK w=0.5u l=116.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4900 -30 0 0 {name=l127 lab=SPK}
C {lab_pin.sym} 4900 30 0 0 {name=l128 lab=VSS}
T {RPBK 0.5 x 116.7 um rppd: a third of RPB} 4960 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 4900 200 0 0 {name=RLRK w=1.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4900 170 0 0 {name=l129 lab=VIN}
C {lab_pin.sym} 4900 230 0 0 {name=l130 lab=PRK}
T {RLRK 1.5 x 100 um rppd: 3 x RLR} 4960 180 0 0 0.2 0.2 {}
