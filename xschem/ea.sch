v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ea: sg13_hv PMOS-input folded cascode, GATE rises with INP (FB on INP, SS on INN).
Ahuja compensation: CC from VOUT into X2, the source of the output-side NMOS cascode MNC2.
Every branch is a copy of one PMOS reference (ISNK) that carries ISNK + ISRC + 7/16 of the filtered ISENSE (capped), so tail, sinks,
loads and cascode biases scale together with load. Light load, tt: reference 2.3 uA, tail 0.7, sinks 6.9 + 6.9, cascodes 6.5 + 6.5.
Outer loop at light load: crossover beta*gm1/CC below p2 ~ gm_pass*CC/(C_gate*C_L) (gm_pass least at 10 uA).
Inner loop VOUT -> CC -> X2 -> MNC2 -> GATE -> pass at heavy load: crossing gm_pass*CC/(C_L*C_gate) below gm_c/CC.
So a weak-inversion pair at a small tail (gm1 ~7.7 uS, flat over the corners with the rppd bias), gm_c raised with load by the share
(x3 from 10 uA to 5 mA), and CC between the two bounds. The ISENSE share is filtered (RF, CF) so its own loop stays slow.}  -400 -800 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=INP}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=INN}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=GATE}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VOUT}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=ISNK}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=ISRC}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=ISENSE}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPB l=10u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ISNK}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ISNK}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VIN}
T {MPB 10/10: reference diode; carries ISNK + ISRC + the ISENSE share (2.3 uA at light load, tt; 10 uA at 5 mA)} 60 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MNR l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=ISRC}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=ISRC}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
T {MNR 2/8: diode taking ISRC from bias; gate voltage of the limiter MNIL} 60 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MNRC l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=ISNK}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=ISRC}
C {lab_pin.sym} 20 430 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=VSS}
T {MNRC 2/8: 1:1 copy of ISRC into the reference} 60 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNI l=4u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l13 lab=ISENSE}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=ISENSE}
C {lab_pin.sym} 20 630 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l16 lab=VSS}
T {MNI 16/4: diode taking ISENSE (0.1 uA at 10 uA load to 33 uA at 5 mA)} 60 580 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MNIC l=4u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l17 lab=NIL}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=ISF}
C {lab_pin.sym} 20 830 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l20 lab=VSS}
T {MNIC 7/4: 7/16 of the filtered ISENSE into the reference: every branch x4.4 at 5 mA, so gm_c follows the pass gm (inner loop)} 60 780 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MNIL l=8u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l21 lab=ISNK}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=ISRC}
C {lab_pin.sym} 20 1030 0 0 {name=l23 lab=NIL}
C {lab_pin.sym} 20 1000 0 0 {name=l24 lab=VSS}
T {MNIL 32/8 on the ISRC gate: caps the share near 16 x ISRC, so a pass in dropout (sense current far above 33 uA)
cannot push the folding nodes above the input pair's range and latch GATE low} 60 980 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MPT l=10u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l25 lab=VIN}
C {lab_pin.sym} 680 0 0 0 {name=l26 lab=ISNK}
C {lab_pin.sym} 720 30 0 0 {name=l27 lab=TAIL}
C {lab_pin.sym} 720 0 0 0 {name=l28 lab=VIN}
T {MPT 3/10: tail 0.3 x reference (0.7 uA at light load, tt): gm1 ~7.7 uS keeps the 10 uA crossover below the output pole pair} 760 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 700 200 0 0 {name=MP1 l=4u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l29 lab=TAIL}
C {lab_pin.sym} 680 200 0 0 {name=l30 lab=INP}
C {lab_pin.sym} 720 230 0 0 {name=l31 lab=X1}
C {lab_pin.sym} 720 200 0 0 {name=l32 lab=TAIL}
T {MP1 80/4: input pair, W/L 20 in weak inversion (gm/I ~22 at light load), 320 um2 for offset (~0.25 mV a device); own well at TAIL} 760 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 700 400 0 0 {name=MP2 l=4u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l33 lab=TAIL}
C {lab_pin.sym} 680 400 0 0 {name=l34 lab=INN}
C {lab_pin.sym} 720 430 0 0 {name=l35 lab=X2}
C {lab_pin.sym} 720 400 0 0 {name=l36 lab=TAIL}
T {MP2 80/4: input pair, matched to MP1} 760 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 700 600 0 0 {name=MPN l=10u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l37 lab=VIN}
C {lab_pin.sym} 680 600 0 0 {name=l38 lab=ISNK}
C {lab_pin.sym} 720 630 0 0 {name=l39 lab=NB}
C {lab_pin.sym} 720 600 0 0 {name=l40 lab=VIN}
T {MPN 10/10: 1 x reference into the sink reference NB} 760 580 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 700 800 0 0 {name=MNB l=20u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 770 0 0 {name=l41 lab=NB}
C {lab_pin.sym} 680 800 0 0 {name=l42 lab=NB}
C {lab_pin.sym} 720 830 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 720 800 0 0 {name=l44 lab=VSS}
T {MNB 10/20: sink reference diode} 760 780 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MNS1 l=20u w=30u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l45 lab=X1}
C {lab_pin.sym} 1380 0 0 0 {name=l46 lab=NB}
C {lab_pin.sym} 1420 30 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l48 lab=VSS}
T {MNS1 30/20: sink 3 x MNB (6.9 uA at light load, tt); long, 600 um2 for offset; Vdsat 0.55 V at 5 mA, ss, 125 C, still below X} 1460 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MNS2 l=20u w=30u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l49 lab=X2}
C {lab_pin.sym} 1380 200 0 0 {name=l50 lab=NB}
C {lab_pin.sym} 1420 230 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=l52 lab=VSS}
T {MNS2 30/20: sink, matched to MNS1} 1460 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1400 400 0 0 {name=MNC1 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l53 lab=Y1}
C {lab_pin.sym} 1380 400 0 0 {name=l54 lab=VBN}
C {lab_pin.sym} 1420 430 0 0 {name=l55 lab=X1}
C {lab_pin.sym} 1420 400 0 0 {name=l56 lab=VSS}
T {MNC1 80/1: NMOS cascode, diode side, matched to MNC2} 1460 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1400 600 0 0 {name=MNC2 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l57 lab=GATE}
C {lab_pin.sym} 1380 600 0 0 {name=l58 lab=VBN}
C {lab_pin.sym} 1420 630 0 0 {name=l59 lab=X2}
C {lab_pin.sym} 1420 600 0 0 {name=l60 lab=VSS}
T {MNC2 80/1: output cascode and Ahuja current buffer; weak inversion up to ~30 uA, gm_c 0.16 mS at light load, 0.49 mS at 5 mA (tt);
its pole gm_c/CC stays above the inner crossing gm_pass*CC/(C_L*C_gate) at every load} 1460 580 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MPL1 l=4u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l61 lab=VIN}
C {lab_pin.sym} 2080 0 0 0 {name=l62 lab=Y1}
C {lab_pin.sym} 2120 30 0 0 {name=l63 lab=Z1}
C {lab_pin.sym} 2120 0 0 0 {name=l64 lab=VIN}
T {MPL1 80/4: load, W/L 20 for a low Vdsat: at ff_hot, 10 uA the pass needs GATE at VIN - 0.42 V, which loads and cascodes must leave saturated.
No larger: the load gates set the mirror pole at Y1, and 160/8 made the mirror lag the share's common-mode step at start-up (100 mV of overshoot)} 2160 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2100 200 0 0 {name=MPL2 l=4u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l65 lab=VIN}
C {lab_pin.sym} 2080 200 0 0 {name=l66 lab=Y1}
C {lab_pin.sym} 2120 230 0 0 {name=l67 lab=Z2}
C {lab_pin.sym} 2120 200 0 0 {name=l68 lab=VIN}
T {MPL2 160/8: load, matched to MPL1} 2160 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2100 400 0 0 {name=MPC1 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l69 lab=Z1}
C {lab_pin.sym} 2080 400 0 0 {name=l70 lab=VBP}
C {lab_pin.sym} 2120 430 0 0 {name=l71 lab=Y1}
C {lab_pin.sym} 2120 400 0 0 {name=l72 lab=VIN}
T {MPC1 80/1: PMOS cascode of the wide-swing mirror (load gates on Y1)} 2160 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2100 600 0 0 {name=MPC2 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l73 lab=Z2}
C {lab_pin.sym} 2080 600 0 0 {name=l74 lab=VBP}
C {lab_pin.sym} 2120 630 0 0 {name=l75 lab=GATE}
C {lab_pin.sym} 2120 600 0 0 {name=l76 lab=VIN}
T {MPC2 80/1: output PMOS cascode, low Vdsat for the GATE ceiling} 2160 580 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=MPNB l=10u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l77 lab=VIN}
C {lab_pin.sym} 2780 0 0 0 {name=l78 lab=ISNK}
C {lab_pin.sym} 2820 30 0 0 {name=l79 lab=VBN}
C {lab_pin.sym} 2820 0 0 0 {name=l80 lab=VIN}
T {MPNB 5/10: 0.5 x reference into the NMOS cascode bias} 2860 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2800 200 0 0 {name=MNBC l=1u w=17u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 0 {name=l81 lab=VBN}
C {lab_pin.sym} 2780 200 0 0 {name=l82 lab=VBN}
C {lab_pin.sym} 2820 230 0 0 {name=l83 lab=RN}
C {lab_pin.sym} 2820 200 0 0 {name=l84 lab=VSS}
T {MNBC 17/1: replica of MNC near its current density, so VBN - V(RN) tracks Vgs(MNC) with its body effect} 2860 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2800 400 0 0 {name=MNBR l=8u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 0 {name=l85 lab=RN}
C {lab_pin.sym} 2780 400 0 0 {name=l86 lab=VBN}
C {lab_pin.sym} 2820 430 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 2820 400 0 0 {name=l88 lab=VSS}
T {MNBR 1.5/8: self-cascode foot; V(RN), and so X1, X2, follows the sinks' saturation voltage: 20 to 90 mV above it over the corners and loads
(the first cut's diode rose 0.27 V from cold to hot and left the output cascode in triode, design review V1)} 2860 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2800 600 0 0 {name=MNPB l=32u w=3.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 0 {name=l89 lab=VBP}
C {lab_pin.sym} 2780 600 0 0 {name=l90 lab=NB}
C {lab_pin.sym} 2820 630 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 2820 600 0 0 {name=l92 lab=VSS}
T {MNPB 3.5/32: ~0.2 x NB out of the PMOS cascode bias} 2860 580 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2800 800 0 0 {name=MPBC l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 770 0 0 {name=l93 lab=RP}
C {lab_pin.sym} 2780 800 0 0 {name=l94 lab=VBP}
C {lab_pin.sym} 2820 830 0 0 {name=l95 lab=VBP}
C {lab_pin.sym} 2820 800 0 0 {name=l96 lab=VIN}
T {MPBC 10/1: PMOS cascode replica} 2860 780 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1000 0 0 {name=MPBR l=4u w=1.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 970 0 0 {name=l97 lab=VIN}
C {lab_pin.sym} 2780 1000 0 0 {name=l98 lab=VBP}
C {lab_pin.sym} 2820 1030 0 0 {name=l99 lab=RP}
C {lab_pin.sym} 2820 1000 0 0 {name=l100 lab=VIN}
T {MPBR 1.4/4: self-cascode head; holds the loads 20 to 160 mV above their saturation voltage over the corners and loads} 2860 980 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 3500 0 0 0 {name=CC1 model=cap_cmim w=21.5e-6 l=21.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 -30 0 0 {name=l101 lab=X2}
C {lab_pin.sym} 3500 30 0 0 {name=l102 lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 3700 0 0 0 {name=CC2 model=cap_cmim w=21.5e-6 l=21.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3700 -30 0 0 {name=l103 lab=X2}
C {lab_pin.sym} 3700 30 0 0 {name=l104 lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 3900 0 0 0 {name=CC3 model=cap_cmim w=21.5e-6 l=21.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3900 -30 0 0 {name=l105 lab=X2}
C {lab_pin.sym} 3900 30 0 0 {name=l106 lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 4100 0 0 0 {name=CC4 model=cap_cmim w=21.5e-6 l=21.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4100 -30 0 0 {name=l107 lab=X2}
C {lab_pin.sym} 4100 30 0 0 {name=l108 lab=VOUT}
T {CC1..CC4 21.5x21.5 um cmim, 2.8 pF in all: Ahuja cap VOUT -> X2 (MNC2 source), top plates on X2, bottom plates on VOUT; four units
because the kit's cmim cell stops at 30 um a side. The light-load margin rises with CC squared, the heavy-load inner-loop margin falls with it
(2.9 pF: 1 deg more outer, 1 deg less inner)} 3540 -80 0 0 0.2 0.2 {}

C {sg13g2_pr/rhigh.sym} 3500 300 0 0 {name=RF w=0.5e-6 l=400e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 270 0 0 {name=l109 lab=ISENSE}
C {lab_pin.sym} 3500 330 0 0 {name=l110 lab=ISF}
T {RF 0.5 x 400 um rhigh (~1.2 MOhm, no DC current): with CF a ~100 kHz low-pass on the ISENSE share, so the sense -> bias loop
moves the bias with load but adds little phase near the light-load crossover} 3540 280 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 3500 500 0 0 {name=CF model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 470 0 0 {name=l111 lab=ISF}
C {lab_pin.sym} 3500 530 0 0 {name=l112 lab=VSS}
T {CF 30x30 um cmim = 1.35 pF: filter cap of RF (tau ~1.6 us)} 3540 480 0 0 0.2 0.2 {}
