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
T {MI1: AB inverter at VDDC; hv for low leakage at 125 C (lv leaked 15 nA); 2u: hv PMOS has only 1.08 V of drive at ss, -40 C} 40 -60 0 0 0.15 0.15 {}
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
T {MN1: sets Y high; W 1u L 0.45u gives >= 20 uA at 1.08 V gate, ss, -40 C: 4x MP1 at VIN 3.6 V} 840 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=XB}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=AB}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
T {MN2: sets Y low; same as MN1} 1240 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MP1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l17 lab=X}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=XB}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=VIN}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VIN}
T {MP1: cross-coupled load; long and narrow so MN1 overpowers it at every corner} 1640 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MP2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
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
T {MNF: one-sided NMOS feedback: holds the Y-low state with no input at all (VDDC absent) and makes it the power-up state; weak so MP2 still lifts XB} 40 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 250 0 0 {name=MPL l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 280 0 0 {name=l29 lab=X}
C {lab_pin.sym} 380 250 0 0 {name=l30 lab=VIN}
C {lab_pin.sym} 420 220 0 0 {name=l31 lab=VIN}
C {lab_pin.sym} 420 250 0 0 {name=l32 lab=VIN}
T {MPL: off PMOS whose leakage is meant to pull the floating X up when VDDC (so A) goes away while Y is high; 4u wide to outleak MN1; far too slow when cold (open)} 440 190 0 0 0.15 0.15 {}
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
T {ls: VDDC to VIN level shifter, Y follows A, YB its complement; no static current.} -400 -300 0 0 0.25 0.25 {}
T {At VIN power-up with VDDC absent, MNF makes Y low, YB high the one state. VDDC lost while Y is high leaves Y high: open (bench ls_vddc, docs/failures.md).} -400 -340 0 0 0.25 0.25 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=VIN}
C {iopin.sym} -300 -80 0 0 {name=p2 lab=VDDC}
C {iopin.sym} -300 -60 0 0 {name=p3 lab=VSS}
C {iopin.sym} -300 -40 0 0 {name=p4 lab=A}
C {iopin.sym} -300 -20 0 0 {name=p5 lab=Y}
C {iopin.sym} -300 0 0 0 {name=p6 lab=YB}
