v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=NG}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=NG}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {MN1: beta-multiplier diode, 0.5 uA; W/L 2 keeps it near weak inversion so dVgs sits on rhigh} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN2 l=2u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=PG}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=NG}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=NR}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {MN2: K = 8 (eight fingers of MN1): dVgs = n Vt ln 8, about 60 mV across R1} 440 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=0.5u l=300u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=NR}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=VSS}
T {R1 rppd 0.5/300 (~156 kOhm): sets 0.5 uA a branch, I = dVgs / R1 (PTAT over R). rppd (+170 ppm/K, +-10 %) in place of rhigh (-2300 ppm/K, +-25 %): the ea's weak-inversion gm ~ I/T then stays within about +-10 % over the corners (rhigh gave x0.5 to x2.4 in I)} 840 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=NG}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=PG}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=VIN}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=VIN}
T {MP1: PMOS mirror into MN1; L 4u for output resistance and matching} 1240 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MP2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l15 lab=PG}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=PG}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=VIN}
C {lab_pin.sym} 1620 0 0 0 {name=l18 lab=VIN}
T {MP2: PMOS diode of the mirror, 0.5 uA} 1640 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MP3 l=4u w=4.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l19 lab=ISRC}
C {lab_pin.sym} 1980 0 0 0 {name=l20 lab=PG}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=VIN}
C {lab_pin.sym} 2020 0 0 0 {name=l22 lab=VIN}
T {MP3: ISRC: 2.25 x MP2 (MP2 carries a little less than MN1: the comparator copy shares PG) = 1 uA into the NMOS diode in ea} 2040 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MN3 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l23 lab=ISNK}
C {lab_pin.sym} -20 250 0 0 {name=l24 lab=NG}
C {lab_pin.sym} 20 280 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 20 250 0 0 {name=l26 lab=VSS}
T {MN3: ISNK: 2 x MN1 = 1 uA sunk from the PMOS diode in ea} 40 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 250 0 0 {name=MPD l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 280 0 0 {name=l27 lab=PG}
C {lab_pin.sym} 380 250 0 0 {name=l28 lab=ENH}
C {lab_pin.sym} 420 220 0 0 {name=l29 lab=VIN}
C {lab_pin.sym} 420 250 0 0 {name=l30 lab=VIN}
T {MPD: power-down: PG to VIN while ENH is low (PMOS side off)} 440 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 250 0 0 {name=MND l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 0 {name=l31 lab=NG}
C {lab_pin.sym} 780 250 0 0 {name=l32 lab=ENBH}
C {lab_pin.sym} 820 280 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 820 250 0 0 {name=l34 lab=VSS}
T {MND: power-down: NG to VSS while ENBH is high (NMOS side off)} 840 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 250 0 0 {name=MS1 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 280 0 0 {name=l35 lab=SA}
C {lab_pin.sym} 1180 250 0 0 {name=l36 lab=ENBH}
C {lab_pin.sym} 1220 220 0 0 {name=l37 lab=VIN}
C {lab_pin.sym} 1220 250 0 0 {name=l38 lab=VIN}
T {MS1: start-up pull-up, only while enabled; L 20u: about 1 uA, so MS4 can pull SU down} 1240 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 250 0 0 {name=MS2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 280 0 0 {name=l39 lab=SU}
C {lab_pin.sym} 1580 250 0 0 {name=l40 lab=C}
C {lab_pin.sym} 1620 220 0 0 {name=l41 lab=SA}
C {lab_pin.sym} 1620 250 0 0 {name=l42 lab=VIN}
T {MS2: start-up pull-up cut by C (current up), not RUN: RUN may wait on the supply, and the kick must not run on} 1640 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 250 0 0 {name=MS3 l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 220 0 0 {name=l43 lab=PG}
C {lab_pin.sym} 1980 250 0 0 {name=l44 lab=SU}
C {lab_pin.sym} 2020 280 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 2020 250 0 0 {name=l46 lab=VSS}
T {MS3: start-up injection: pulls PG down so current flows in both branches; L 20u: the kick stays a few uA even with SU at VIN} 2040 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MS4 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l47 lab=SU}
C {lab_pin.sym} -20 500 0 0 {name=l48 lab=NG}
C {lab_pin.sym} 20 530 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 20 500 0 0 {name=l50 lab=VSS}
T {MS4: start-up sense: once NG rises it pulls SU down and throttles the injection} 40 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 500 0 0 {name=MS5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l51 lab=SU}
C {lab_pin.sym} 380 500 0 0 {name=l52 lab=ENBH}
C {lab_pin.sym} 420 530 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 420 500 0 0 {name=l54 lab=VSS}
T {MS5: power-down: SU low so MS3 cannot pull PG against MPD} 440 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 500 0 0 {name=MPC l=4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 530 0 0 {name=l55 lab=C}
C {lab_pin.sym} 780 500 0 0 {name=l56 lab=PG}
C {lab_pin.sym} 820 470 0 0 {name=l57 lab=VIN}
C {lab_pin.sym} 820 500 0 0 {name=l58 lab=VIN}
T {MPC: comparator: 0.75 x the PMOS branch current} 840 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 500 0 0 {name=MNC l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l59 lab=C}
C {lab_pin.sym} 1180 500 0 0 {name=l60 lab=NG}
C {lab_pin.sym} 1220 530 0 0 {name=l61 lab=NC}
C {lab_pin.sym} 1220 500 0 0 {name=l62 lab=VSS}
T {MNC: comparator replica of MN2+R1 at half scale (W/2, 2R): sinks what MN2 would at this NG; equals 0.75 I first near half the final current, is I/2 at the end} 1240 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 500 0 0 {name=R2 w=0.5u l=600u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 470 0 0 {name=l63 lab=NC}
C {lab_pin.sym} 1600 530 0 0 {name=l64 lab=VSS}
T {R2: replica resistor 2 x R1 (rppd, same width, twice the length)} 1640 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 500 0 0 {name=CC w=11.5u l=11.5u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2000 470 0 0 {name=l65 lab=C}
C {lab_pin.sym} 2000 530 0 0 {name=l66 lab=VSS}
T {CC: about 0.2 pF on C: the PMOS side leads NG at start-up, so C waits until the NMOS outputs (ISNK) have passed half} 2040 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 750 0 0 {name=MCD l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l67 lab=C}
C {lab_pin.sym} -20 750 0 0 {name=l68 lab=ENBH}
C {lab_pin.sym} 20 780 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 20 750 0 0 {name=l70 lab=VSS}
T {MCD: power-down: C low, so RUN low and RUNB high} 40 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 750 0 0 {name=MP5 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 780 0 0 {name=l71 lab=PRE}
C {lab_pin.sym} 380 750 0 0 {name=l72 lab=C}
C {lab_pin.sym} 420 720 0 0 {name=l73 lab=VIN}
C {lab_pin.sym} 420 750 0 0 {name=l74 lab=VIN}
T {MP5: NAND C,V -> PRE: PRE high while the current is not up} 440 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 750 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 720 0 0 {name=l75 lab=PRE}
C {lab_pin.sym} 780 750 0 0 {name=l76 lab=C}
C {lab_pin.sym} 820 780 0 0 {name=l77 lab=N5}
C {lab_pin.sym} 820 750 0 0 {name=l78 lab=VSS}
T {MN5: NAND C,V -> PRE, in series with MNV; C swings rail to rail, so the series pair needs no extra width} 840 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 750 0 0 {name=MP6 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 780 0 0 {name=l79 lab=RUN}
C {lab_pin.sym} 1180 750 0 0 {name=l80 lab=RUNB}
C {lab_pin.sym} 1220 720 0 0 {name=l81 lab=VIN}
C {lab_pin.sym} 1220 750 0 0 {name=l82 lab=VIN}
T {MP6: inverter RUNB -> RUN; drives the pass pull-up gate and the softstart switch} 1240 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 750 0 0 {name=MN6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 720 0 0 {name=l83 lab=RUN}
C {lab_pin.sym} 1580 750 0 0 {name=l84 lab=RUNB}
C {lab_pin.sym} 1620 780 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 1620 750 0 0 {name=l86 lab=VSS}
T {MN6: inverter RUNB -> RUN} 1640 690 0 0 0.15 0.15 {}
T {bias: hv beta multiplier, 0.5 uA a branch on rppd R1; ISNK and ISRC 1 uA each; all off, ISNK at VIN and ISRC at VSS while ENH is low. While PRE is high (C or V low), MP3K and MNBK add three times the ISRC line's current at about its own level, and ea presets VBP the same way.} -400 -300 0 0 0.25 0.25 {}
T {PRE = not (C and V) ends the preset; RUN follows after CD, while the bias lines settle. C: PMOS copy (0.75 I) against a half-scale replica of MN2+R1; C rises once I passes about half its final value.} -400 -340 0 0 0.25 0.25 {}
T {V: supply lockout. V rises once VIN > Vsg(MU1) + I*RU (the stack current overtakes MNR, both set by the bias), about 1.5 V at ss_cold, 1.7 V tt, 2.16 V ff_hot (schematic);} -400 -380 0 0 0.25 0.25 {}
T {It rises with temperature, where the pass leaks most: at ff_hot, RUN let go at 1.5 V still let VOUT reach 1.209 V, at 1.7 V 1.203 V (design review R5).} -400 -420 0 0 0.25 0.25 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=VIN}
C {iopin.sym} -300 -80 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -60 0 0 {name=p3 lab=ENH}
C {iopin.sym} -300 -40 0 0 {name=p4 lab=ENBH}
C {iopin.sym} -300 -20 0 0 {name=p5 lab=ISNK}
C {iopin.sym} -300 0 0 0 {name=p6 lab=ISRC}
C {iopin.sym} -300 20 0 0 {name=p7 lab=RUN}
C {iopin.sym} -300 40 0 0 {name=p8 lab=RUNB}
C {iopin.sym} -300 60 0 0 {name=p9 lab=PRE}
C {iopin.sym} -300 80 0 0 {name=p10 lab=PREB}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1000 0 0 {name=MPV l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 0 {name=l87 lab=PRE}
C {lab_pin.sym} 1180 1000 0 0 {name=l88 lab=V}
C {lab_pin.sym} 1220 970 0 0 {name=l89 lab=VIN}
C {lab_pin.sym} 1220 1000 0 0 {name=l90 lab=VIN}
T {MPV: NAND C,V -> PRE: PRE high while the supply is low; as MP5} 1240 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1000 0 0 {name=MNV l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l91 lab=N5}
C {lab_pin.sym} 1580 1000 0 0 {name=l92 lab=V}
C {lab_pin.sym} 1620 1030 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 1620 1000 0 0 {name=l94 lab=VSS}
T {MNV: NAND C,V -> PRE, in series with MN5; as MN5} 1640 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1000 0 0 {name=MU1 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1030 0 0 {name=l95 lab=UB}
C {lab_pin.sym} 1980 1000 0 0 {name=l96 lab=UB}
C {lab_pin.sym} 2020 970 0 0 {name=l97 lab=VIN}
C {lab_pin.sym} 2020 1000 0 0 {name=l98 lab=VIN}
T {MU1: lockout stack, PMOS diode; about 0.25 uA at the trip, near moderate inversion, so its Vsg stays 0.87 to 0.95 V over the corners; L 4u to match MV} 2040 940 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 1250 0 0 {name=RU w=0.5u l=1050u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1220 0 0 {name=l99 lab=UB}
C {lab_pin.sym} 0 1280 0 0 {name=l100 lab=UC}
T {RU: 2.9 MOhm rhigh (2100 squares): sets the supply lockout with I*RU. R1 is rppd, so I*RU now carries the rhigh corner; the lockout (bias_start, vin_run_v) is 1.93 V at ss_cold, 1.83 V tt, 1.66 V ff_hot, each above the VIN at which the loop holds GATE} 40 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1250 0 0 {name=MUL l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1220 0 0 {name=l101 lab=UC}
C {lab_pin.sym} 380 1250 0 0 {name=l102 lab=NG}
C {lab_pin.sym} 420 1280 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 420 1250 0 0 {name=l104 lab=VSS}
T {MUL: stack limit, a copy of MN1 (2 x MNR): the stack draws at most about 0.5 uA (1 uA ff_hot) above the trip; off with NG at VSS in power-down, so no switch of its own} 440 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1250 0 0 {name=MV l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1280 0 0 {name=l105 lab=V}
C {lab_pin.sym} 780 1250 0 0 {name=l106 lab=UB}
C {lab_pin.sym} 820 1220 0 0 {name=l107 lab=VIN}
C {lab_pin.sym} 820 1250 0 0 {name=l108 lab=VIN}
T {MV: copy of the stack current onto V (1:1 with MU1)} 840 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1250 0 0 {name=MNR l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 0 {name=l109 lab=V}
C {lab_pin.sym} 1180 1250 0 0 {name=l110 lab=NG}
C {lab_pin.sym} 1220 1280 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1220 1250 0 0 {name=l112 lab=VSS}
T {MNR: lockout reference, half of MN1: V rises when the stack carries half its limit} 1240 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1250 0 0 {name=MNH l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1220 0 0 {name=l113 lab=V}
C {lab_pin.sym} 1580 1250 0 0 {name=l114 lab=NG}
C {lab_pin.sym} 1620 1280 0 0 {name=l115 lab=VH}
C {lab_pin.sym} 1620 1250 0 0 {name=l116 lab=VSS}
T {MNH: hysteresis, 1/8 of MNR while PRE is high: about 0.1 V between rising and falling trip} 1640 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1250 0 0 {name=MSH l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1220 0 0 {name=l117 lab=VH}
C {lab_pin.sym} 1980 1250 0 0 {name=l118 lab=PRE}
C {lab_pin.sym} 2020 1280 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 2020 1250 0 0 {name=l120 lab=VSS}
T {MSH: switches MNH in while PRE is high (C or V low). On RUNB, the hysteresis loop ran through the slow D node and the operating point stopped converging} 2040 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=MVD l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l121 lab=V}
C {lab_pin.sym} -20 1500 0 0 {name=l122 lab=ENBH}
C {lab_pin.sym} 20 1530 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 20 1500 0 0 {name=l124 lab=VSS}
T {MVD: power-down: V low, no floating gate on MPV and MNV} 40 1440 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 1750 0 0 {name=MRSD l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1720 0 0 {name=l125 lab=ISRC}
C {lab_pin.sym} -20 1750 0 0 {name=l126 lab=ENBH}
C {lab_pin.sym} 20 1780 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 20 1750 0 0 {name=l128 lab=VSS}
T {MRSD: power-down: ISRC at VSS, so ea's sinks and VBP copies are off. Weak (L 4 um): a short one stopped the simulator at a 2 ns EN fall at ff_hot} 60 1730 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 400 1750 0 0 {name=MRNU l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1720 0 0 {name=l129 lab=VIN}
C {lab_pin.sym} 380 1750 0 0 {name=l130 lab=ENH}
C {lab_pin.sym} 420 1780 0 0 {name=l131 lab=ISNK}
C {lab_pin.sym} 420 1750 0 0 {name=l132 lab=VIN}
T {MRNU: power-down: ISNK at VIN, so ea's PMOS mirrors are off and VBN sits at VSS; weak, as MRSD} 460 1730 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 800 1750 0 0 {name=MP3K l=4u w=13.5u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1720 0 0 {name=l133 lab=VIN}
C {lab_pin.sym} 780 1750 0 0 {name=l134 lab=KG}
C {lab_pin.sym} 820 1780 0 0 {name=l135 lab=ISRC}
C {lab_pin.sym} 820 1750 0 0 {name=l136 lab=VIN}
T {MP3K 13.5/4: 6.75 x MPKD into ISRC while PRE is high, about 3 x MP3} 860 1730 0 0 0.2 0.2 {}



C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1750 0 0 {name=MNBK l=11u w=24u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1720 0 0 {name=l145 lab=ISRC}
C {lab_pin.sym} 1980 1750 0 0 {name=l146 lab=KBG}
C {lab_pin.sym} 2020 1780 0 0 {name=l147 lab=SK}
C {lab_pin.sym} 2020 1750 0 0 {name=l148 lab=VSS}
T {MNBK 24/11: 3 x ea's MNB over RBK, the diode that holds ISRC at its own level against MP3K} 2060 1730 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 0 0 {name=MNKS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l149 lab=KBG}
C {lab_pin.sym} -20 2000 0 0 {name=l150 lab=PRE}
C {lab_pin.sym} 20 2030 0 0 {name=l151 lab=ISRC}
C {lab_pin.sym} 20 2000 0 0 {name=l152 lab=VSS}
T {MNKS: MNBK's gate on ISRC while PRE is high. MNBK's gate is switched, not its drain: a drain switch let its channel charge pull ISRC 0.15 V down when it opened} 60 1980 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 400 2000 0 0 {name=MNKD l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1970 0 0 {name=l153 lab=KBG}
C {lab_pin.sym} 380 2000 0 0 {name=l154 lab=PREB}
C {lab_pin.sym} 420 2030 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 420 2000 0 0 {name=l156 lab=VSS}
T {MNKD: MNBK off once PREB is high; weak, so it cannot pull ISRC down while PRE still falls} 460 1980 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 800 2000 0 0 {name=RBK w=0.5u l=116.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1970 0 0 {name=l157 lab=SK}
C {lab_pin.sym} 800 2030 0 0 {name=l158 lab=VSS}
T {RBK 0.5 x 116.7 um rppd: a third of ea's RB} 860 1980 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2000 0 0 {name=MDR l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l159 lab=D}
C {lab_pin.sym} 1180 2000 0 0 {name=l160 lab=PRE}
C {lab_pin.sym} 1220 2030 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 1220 2000 0 0 {name=l162 lab=VSS}
T {MDR: D at VSS while PRE is high (C or V low)} 1260 1980 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2000 0 0 {name=MDP l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 0 {name=l163 lab=VIN}
C {lab_pin.sym} 1580 2000 0 0 {name=l164 lab=PG}
C {lab_pin.sym} 1620 2030 0 0 {name=l165 lab=D}
C {lab_pin.sym} 1620 2000 0 0 {name=l166 lab=VIN}
T {MDP: 0.25 x the branch current into CD} 1660 1980 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 2000 2000 0 0 {name=CD model=cap_cmim w=7.5u l=7.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1970 0 0 {name=l167 lab=D}
C {lab_pin.sym} 2000 2030 0 0 {name=l168 lab=VSS}
T {CD 84 fF: RUN follows PRE by 0.5 us (ff) to 1.0 us (ss_cold), while ISRC, VBN and VBP settle from their preset} 2060 1980 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 2250 0 0 {name=MP7 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2220 0 0 {name=l169 lab=VIN}
C {lab_pin.sym} -20 2250 0 0 {name=l170 lab=D}
C {lab_pin.sym} 20 2280 0 0 {name=l171 lab=RUNB}
C {lab_pin.sym} 20 2250 0 0 {name=l172 lab=VIN}
T {MP7: inverter D -> RUNB; long, for little crowbar current on the slow edge of D} 60 2230 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 400 2250 0 0 {name=MN7 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2220 0 0 {name=l173 lab=RUNB}
C {lab_pin.sym} 380 2250 0 0 {name=l174 lab=D}
C {lab_pin.sym} 420 2280 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 420 2250 0 0 {name=l176 lab=VSS}
T {MN7: inverter D -> RUNB} 460 2230 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1750 0 0 {name=MPKD l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1720 0 0 {name=l200 lab=VIN}
C {lab_pin.sym} 1180 1750 0 0 {name=l201 lab=KG}
C {lab_pin.sym} 1220 1780 0 0 {name=l202 lab=KG}
C {lab_pin.sym} 1220 1750 0 0 {name=l203 lab=VIN}
T {MPKD: diode of MP3K, as MP2} 1260 1730 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1750 0 0 {name=MNKN l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1720 0 0 {name=l204 lab=KN}
C {lab_pin.sym} 1580 1750 0 0 {name=l205 lab=NG}
C {lab_pin.sym} 1620 1780 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} 1620 1750 0 0 {name=l207 lab=VSS}
T {MNKN: MN1's current into MPKD while PRE is high. MP3K's gate is not switched onto PG: a switch to PG with a pull-up beside it stopped the operating point from converging} 1660 1730 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1750 0 0 {name=MNKW l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1720 0 0 {name=l208 lab=KG}
C {lab_pin.sym} 2380 1750 0 0 {name=l209 lab=PRE}
C {lab_pin.sym} 2420 1780 0 0 {name=l210 lab=KN}
C {lab_pin.sym} 2420 1750 0 0 {name=l211 lab=VSS}
T {MNKW: MNKN's switch, on while PRE is high} 2460 1730 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 800 2250 0 0 {name=MPI l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2220 0 0 {name=l212 lab=VIN}
C {lab_pin.sym} 780 2250 0 0 {name=l213 lab=PRE}
C {lab_pin.sym} 820 2280 0 0 {name=l214 lab=PREB}
C {lab_pin.sym} 820 2250 0 0 {name=l215 lab=VIN}
T {MPI, MNI: inverter PRE -> PREB} 860 2230 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2250 0 0 {name=MNI l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2220 0 0 {name=l216 lab=PREB}
C {lab_pin.sym} 1180 2250 0 0 {name=l217 lab=PRE}
C {lab_pin.sym} 1220 2280 0 0 {name=l218 lab=VSS}
C {lab_pin.sym} 1220 2250 0 0 {name=l219 lab=VSS}
T {MNI: inverter PRE -> PREB} 1260 2230 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2250 0 0 {name=MPKU l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2220 0 0 {name=l230 lab=VIN}
C {lab_pin.sym} 1580 2250 0 0 {name=l231 lab=PRE}
C {lab_pin.sym} 1620 2280 0 0 {name=l232 lab=KG}
C {lab_pin.sym} 1620 2250 0 0 {name=l233 lab=VIN}
T {MPKU: KG at VIN while PRE is low, so MP3K's gate is not left on a diode without current} 1660 2230 0 0 0.2 0.2 {}
