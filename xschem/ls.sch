v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MI1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=AB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDDC}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDC}
T {MI1: AB inverter at VDDC; hv for low leakage at 125 C (lv leaked
15 nA); 2u: hv PMOS has only 1.08 V of drive at ss, -40 C} 40 -72 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MI2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=AB}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {MI2: AB inverter pull-down, hv; drives only MN2} 440 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=X}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=A}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
T {MN1: sets Y high; W 1u L 0.45u: >= 21 uA at a 1.08 V gate,
against at most 13 uA of MP1} 840 -72 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=XB}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=AB}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
T {MN2: sets Y low; same as MN1} 1240 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MP1 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l17 lab=X}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=XB}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=VIN}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VIN}
T {MP1: cross-coupled load; W 0.3u L 4u (3 to 13 uA): weak, so MN1,
MN2 and MNV win, and it bounds the fight while VDDC ramps} 1640 -72 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MP2 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l21 lab=XB}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=VIN}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VIN}
T {MP2: cross-coupled load; same as MP1} 2040 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MNF l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l25 lab=XB}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=X}
C {lab_pin.sym} 20 280 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 250 0 0 {name=l28 lab=VSS}
T {MNF: one-sided NMOS feedback: holds the Y-low state with no
input at all and makes it the power-up state while VIN is too
low for MNV; weak so MP2 still lifts XB} 40 166 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 250 0 0 {name=MNV l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 0 {name=l29 lab=XB}
C {lab_pin.sym} 380 250 0 0 {name=l30 lab=G}
C {lab_pin.sym} 420 280 0 0 {name=l31 lab=A}
C {lab_pin.sym} 420 250 0 0 {name=l32 lab=VSS}
T {MNV: VDDC-loss device: source on A, gate on G = VIN/3, so on
whenever A is low, VDDC present or not; off with A high (G -
VDDC at most 0.12 V); 2u: flips the latch from G 0.78 V at ss,
-40 C, VIN 2.7 V, where G is 0.88 to 0.91 V} 440 154 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 250 0 0 {name=MP3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 280 0 0 {name=l33 lab=Y}
C {lab_pin.sym} 780 250 0 0 {name=l34 lab=X}
C {lab_pin.sym} 820 220 0 0 {name=l35 lab=VIN}
C {lab_pin.sym} 820 250 0 0 {name=l36 lab=VIN}
T {MP3: Y driver: 0.2 pF of hv gates in a few ns} 840 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 250 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l37 lab=Y}
C {lab_pin.sym} 1180 250 0 0 {name=l38 lab=X}
C {lab_pin.sym} 1220 280 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 250 0 0 {name=l40 lab=VSS}
T {MN3: Y driver pull-down} 1240 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 250 0 0 {name=MP4 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 280 0 0 {name=l41 lab=YB}
C {lab_pin.sym} 1580 250 0 0 {name=l42 lab=XB}
C {lab_pin.sym} 1620 220 0 0 {name=l43 lab=VIN}
C {lab_pin.sym} 1620 250 0 0 {name=l44 lab=VIN}
T {MP4: YB driver, as Y} 1640 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 250 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 220 0 0 {name=l45 lab=YB}
C {lab_pin.sym} 1980 250 0 0 {name=l46 lab=XB}
C {lab_pin.sym} 2020 280 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 2020 250 0 0 {name=l48 lab=VSS}
T {MN4: YB driver pull-down} 2040 190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=C1 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l49 lab=G}
C {lab_pin.sym} 0 530 0 0 {name=l50 lab=VIN}
T {C1, C2: set G = VIN/3 at power-up and hold it through A edges
when cold, where the ladder alone would need about half an hour to
charge G (0.05 pA into 0.1 pF); C2 a little under 2 x C1 for MNV's
gate and the ladder on G; top plates on G} 40 404 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 500 0 0 {name=C2 model=cap_cmim w=6.6e-6 l=6.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 470 0 0 {name=l51 lab=G}
C {lab_pin.sym} 400 530 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 750 0 0 {name=MD1 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 780 0 0 {name=l53 lab=DA}
C {lab_pin.sym} -20 750 0 0 {name=l54 lab=DA}
C {lab_pin.sym} 20 720 0 0 {name=l55 lab=VIN}
C {lab_pin.sym} 20 750 0 0 {name=l56 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 750 0 0 {name=MD2 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 780 0 0 {name=l57 lab=G2}
C {lab_pin.sym} 380 750 0 0 {name=l58 lab=G2}
C {lab_pin.sym} 420 720 0 0 {name=l59 lab=DA}
C {lab_pin.sym} 420 750 0 0 {name=l60 lab=DA}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 750 0 0 {name=MD3 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 780 0 0 {name=l61 lab=DB}
C {lab_pin.sym} 780 750 0 0 {name=l62 lab=DB}
C {lab_pin.sym} 820 720 0 0 {name=l63 lab=G2}
C {lab_pin.sym} 820 750 0 0 {name=l64 lab=G2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 750 0 0 {name=MD4 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 780 0 0 {name=l65 lab=G}
C {lab_pin.sym} 1180 750 0 0 {name=l66 lab=G}
C {lab_pin.sym} 1220 720 0 0 {name=l67 lab=DB}
C {lab_pin.sym} 1220 750 0 0 {name=l68 lab=DB}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 750 0 0 {name=MD5 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 780 0 0 {name=l69 lab=DC}
C {lab_pin.sym} 1580 750 0 0 {name=l70 lab=DC}
C {lab_pin.sym} 1620 720 0 0 {name=l71 lab=G}
C {lab_pin.sym} 1620 750 0 0 {name=l72 lab=G}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 750 0 0 {name=MD6 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 780 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 1980 750 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 2020 720 0 0 {name=l75 lab=DC}
C {lab_pin.sym} 2020 750 0 0 {name=l76 lab=DC}
T {MD1 to MD6: G's DC level: six equal diode-connected PMOS, each in
its own n-well at its source, so G = VIN/3; W 0.3u L 40u: 2.3 nA at ff,
125 C, VIN 3.6 V and 0.05 pA at ss, -40 C, VIN 2.7 V, enough for a
clean DC solution when cold (twelve diodes in three wells, carrying
aA there, left ngspice without one)} -400 628 0 0 0.15 0.15 {}
T {ls: VDDC to VIN level shifter, Y follows A, YB its complement; no static current but the G divider (2.3 nA
at ff, 125 C, VIN 3.6 V).} -400 -460 0 0 0.25 0.25 {}
T {VDDC lost: A falls with VDDC and MNV, its gate held at VIN/3 in the VIN domain, pulls XB to A: the latch goes
to Y low, YB high, as for A low, and MNF holds it. At VIN power-up with VDDC absent, MNF and then MNV make Y
low, YB high the one state.} -400 -400 0 0 0.25 0.25 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=VIN}
C {iopin.sym} -300 -80 0 0 {name=p2 lab=VDDC}
C {iopin.sym} -300 -60 0 0 {name=p3 lab=VSS}
C {iopin.sym} -300 -40 0 0 {name=p4 lab=A}
C {iopin.sym} -300 -20 0 0 {name=p5 lab=Y}
C {iopin.sym} -300 0 0 0 {name=p6 lab=YB}
