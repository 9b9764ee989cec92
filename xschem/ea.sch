v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ea: sg13_hv PMOS-input folded cascode, GATE rises with INP (FB on INP, SS on INN).
Ahuja compensation: CC from VOUT into X2, the source of the output-side NMOS cascode MNC2.
Every bias comes from one PMOS reference (ISNK) that carries ISNK + ISRC + ISENSE/8 (capped),
so tail, sinks, loads and cascode biases all scale together with load (offset does not move).
Currents at ISENSE = 0 (ISNK = ISRC = 1 uA): reference 2, tail 3, sinks 6+6, loads 4.5+4.5, biases 1+1+1.
Inner (Ahuja) loop VOUT -> CC -> X2 -> MNC2 -> GATE -> pass: T_in = gm_pass*CC / (s*C_L*C_gate*(1 + s*CC/gm_c)).
It stays single-pole if its crossing gm_pass*CC/(C_L*C_gate) is below the buffer pole gm_c/CC at 5 mA (worst gm_pass),
and the outer crossover beta*gm1/CC stays below gm_pass*CC/(C_L*C_gate) at 10 uA (least gm_pass). Together:
gm_c(5 mA) / (beta*gm1(10 uA)) >= gm_pass(5 mA)/gm_pass(10 uA) (~29) x margins; CC then sits between the two bounds.
So: small gm1 (long input pair, tail 3 uA), large gm_c (wide cascodes, 4.5 uA each), CC 1.8 pF, and the ISENSE share filtered
(RF, CF) so that its own loop (GATE -> sense -> bias) does not cost phase at light load.}  -400 -700 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=INP}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=INN}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=GATE}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VOUT}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=ISNK}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=ISRC}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=ISENSE}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPB l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l101 lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l102 lab=ISNK}
C {lab_pin.sym} 20 30 0 0 {name=l103 lab=ISNK}
C {lab_pin.sym} 20 0 0 0 {name=l104 lab=VIN}
T {MPB 8/8: reference diode on ISNK; carries ISNK + ISRC + ISENSE/8 (2 uA at no load); strong inversion} 60 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MNR l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l201 lab=ISRC}
C {lab_pin.sym} -20 200 0 0 {name=l202 lab=ISRC}
C {lab_pin.sym} 20 230 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l204 lab=VSS}
T {MNR 2/8: diode taking ISRC (1 uA) from bias} 60 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MNRC l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l301 lab=ISNK}
C {lab_pin.sym} -20 400 0 0 {name=l302 lab=ISRC}
C {lab_pin.sym} 20 430 0 0 {name=l303 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l304 lab=VSS}
T {MNRC 2/8: 1:1 copy of ISRC summed into the reference} 60 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNI l=4u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l401 lab=ISENSE}
C {lab_pin.sym} -20 600 0 0 {name=l402 lab=ISENSE}
C {lab_pin.sym} 20 630 0 0 {name=l403 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l404 lab=VSS}
T {MNI 16/4: diode taking ISENSE (0 to ~20 uA, 0.5..0.8 V)} 60 580 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MNIC l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l501 lab=NIL}
C {lab_pin.sym} -20 800 0 0 {name=l502 lab=ISF}
C {lab_pin.sym} 20 830 0 0 {name=l503 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l504 lab=VSS}
T {MNIC 2/4: ISENSE/8 into the reference (gate on the filtered ISF): sense 1:240 x 1/8 = load/1920; ~1.4 uA at 5 mA after the MNIL cap, x1.7 on every branch} 60 780 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MNIL l=8u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l2401 lab=ISNK}
C {lab_pin.sym} -20 1000 0 0 {name=l2402 lab=ISRC}
C {lab_pin.sym} 20 1030 0 0 {name=l2403 lab=NIL}
C {lab_pin.sym} 20 1000 0 0 {name=l2404 lab=VSS}
T {MNIL 6/8 on the ISRC gate: caps the ISENSE share near 3 x ISRC (x2.5 at most), so a pass in dropout
(sense current tens of uA) cannot starve the tail and latch GATE low with FB above the input range} 60 980 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MPT l=8u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l601 lab=VIN}
C {lab_pin.sym} 680 0 0 0 {name=l602 lab=ISNK}
C {lab_pin.sym} 720 30 0 0 {name=l603 lab=TAIL}
C {lab_pin.sym} 720 0 0 0 {name=l604 lab=VIN}
T {MPT 12/8: tail 3 uA (1.5x MPB): half the old tail lowers gm1 (outer crossover beta*gm1/CC) and leaves 4.5 uA in each cascode} 760 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 700 200 0 0 {name=MP1 l=20u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l701 lab=TAIL}
C {lab_pin.sym} 680 200 0 0 {name=l702 lab=INP}
C {lab_pin.sym} 720 230 0 0 {name=l703 lab=X1}
C {lab_pin.sym} 720 200 0 0 {name=l704 lab=TAIL}
T {MP1 10/20: input pair, 200 um2 for offset; W/L 0.5 (strong inversion) for a low gm1 (~9 uS at 10 uA), so a small CC keeps the outer crossover low; own well at TAIL} 760 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 700 400 0 0 {name=MP2 l=20u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l801 lab=TAIL}
C {lab_pin.sym} 680 400 0 0 {name=l802 lab=INN}
C {lab_pin.sym} 720 430 0 0 {name=l803 lab=X2}
C {lab_pin.sym} 720 400 0 0 {name=l804 lab=TAIL}
T {MP2 10/20: input pair, matched to MP1} 760 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 700 600 0 0 {name=MPN l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l901 lab=VIN}
C {lab_pin.sym} 680 600 0 0 {name=l902 lab=ISNK}
C {lab_pin.sym} 720 630 0 0 {name=l903 lab=NB}
C {lab_pin.sym} 720 600 0 0 {name=l904 lab=VIN}
T {MPN 4/8: 1 uA into the sink reference NB} 760 580 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 700 800 0 0 {name=MNB l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 770 0 0 {name=l1001 lab=NB}
C {lab_pin.sym} 680 800 0 0 {name=l1002 lab=NB}
C {lab_pin.sym} 720 830 0 0 {name=l1003 lab=VSS}
C {lab_pin.sym} 720 800 0 0 {name=l1004 lab=VSS}
T {MNB 2/8: sink reference diode, 1 uA, strong inversion} 760 780 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MNS1 l=8u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l1101 lab=X1}
C {lab_pin.sym} 1380 0 0 0 {name=l1102 lab=NB}
C {lab_pin.sym} 1420 30 0 0 {name=l1103 lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l1104 lab=VSS}
T {MNS1 12/8: sink 6 uA (6x MNB), long channel, strong inversion for offset} 1460 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MNS2 l=8u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l1201 lab=X2}
C {lab_pin.sym} 1380 200 0 0 {name=l1202 lab=NB}
C {lab_pin.sym} 1420 230 0 0 {name=l1203 lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=l1204 lab=VSS}
T {MNS2 12/8: sink, matched to MNS1} 1460 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1400 400 0 0 {name=MNC1 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l1301 lab=Y1}
C {lab_pin.sym} 1380 400 0 0 {name=l1302 lab=VBN}
C {lab_pin.sym} 1420 430 0 0 {name=l1303 lab=X1}
C {lab_pin.sym} 1420 400 0 0 {name=l1304 lab=VSS}
T {MNC1 40/1: NMOS cascode, diode side, matched to MNC2} 1460 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1400 600 0 0 {name=MNC2 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l1401 lab=GATE}
C {lab_pin.sym} 1380 600 0 0 {name=l1402 lab=VBN}
C {lab_pin.sym} 1420 630 0 0 {name=l1403 lab=X2}
C {lab_pin.sym} 1420 600 0 0 {name=l1404 lab=VSS}
T {MNC2 40/1: output cascode = Ahuja current buffer; W/L 40 keeps 4.5 uA (x1.7 at 5 mA) near weak inversion, gm_c ~0.11 mS (0.17 at 5 mA); its pole gm_c/CC must sit above the inner crossover} 1460 580 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MPL1 l=6u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l1501 lab=VIN}
C {lab_pin.sym} 2080 0 0 0 {name=l1502 lab=Y1}
C {lab_pin.sym} 2120 30 0 0 {name=l1503 lab=Z1}
C {lab_pin.sym} 2120 0 0 0 {name=l1504 lab=VIN}
T {MPL1 48/6: load 4.5 uA (sink 6 less input 1.5), long channel, strong inversion; W 48 for a low Vdsat, so GATE still reaches its ceiling at 10 uA, 125 C, 3.6 V (24/6 left 7 mV of load error there)} 2160 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2100 200 0 0 {name=MPL2 l=6u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l1601 lab=VIN}
C {lab_pin.sym} 2080 200 0 0 {name=l1602 lab=Y1}
C {lab_pin.sym} 2120 230 0 0 {name=l1603 lab=Z2}
C {lab_pin.sym} 2120 200 0 0 {name=l1604 lab=VIN}
T {MPL2 48/6: load, matched to MPL1} 2160 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2100 400 0 0 {name=MPC1 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l1701 lab=Z1}
C {lab_pin.sym} 2080 400 0 0 {name=l1702 lab=VBP}
C {lab_pin.sym} 2120 430 0 0 {name=l1703 lab=Y1}
C {lab_pin.sym} 2120 400 0 0 {name=l1704 lab=VIN}
T {MPC1 40/1: PMOS cascode of the wide-swing mirror (load gates on Y1); W 40 for Vdsat at 4.5 uA} 2160 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2100 600 0 0 {name=MPC2 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l1801 lab=Z2}
C {lab_pin.sym} 2080 600 0 0 {name=l1802 lab=VBP}
C {lab_pin.sym} 2120 630 0 0 {name=l1803 lab=GATE}
C {lab_pin.sym} 2120 600 0 0 {name=l1804 lab=VIN}
T {MPC2 40/1: output PMOS cascode; wide for a GATE ceiling near VIN-0.2 V at 4.5 uA} 2160 580 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=MPNB l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l1901 lab=VIN}
C {lab_pin.sym} 2780 0 0 0 {name=l1902 lab=ISNK}
C {lab_pin.sym} 2820 30 0 0 {name=l1903 lab=VBN}
C {lab_pin.sym} 2820 0 0 0 {name=l1904 lab=VIN}
T {MPNB 4/8: 1 uA into the NMOS cascode bias} 2860 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2800 200 0 0 {name=MNBC l=12u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 0 {name=l2001 lab=VBN}
C {lab_pin.sym} 2780 200 0 0 {name=l2002 lab=VBN}
C {lab_pin.sym} 2820 230 0 0 {name=l2003 lab=VSS}
C {lab_pin.sym} 2820 200 0 0 {name=l2004 lab=VSS}
T {MNBC 1/12: NMOS cascode bias diode, narrow-long so X1/X2 sit above the sink Vdsat} 2860 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2800 400 0 0 {name=MNPB l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 0 {name=l2101 lab=VBP}
C {lab_pin.sym} 2780 400 0 0 {name=l2102 lab=NB}
C {lab_pin.sym} 2820 430 0 0 {name=l2103 lab=VSS}
C {lab_pin.sym} 2820 400 0 0 {name=l2104 lab=VSS}
T {MNPB 2/8: 1 uA out of the PMOS cascode bias} 2860 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2800 600 0 0 {name=MPBC l=5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 0 {name=l2201 lab=VIN}
C {lab_pin.sym} 2780 600 0 0 {name=l2202 lab=VBP}
C {lab_pin.sym} 2820 630 0 0 {name=l2203 lab=VBP}
C {lab_pin.sym} 2820 600 0 0 {name=l2204 lab=VIN}
T {MPBC 2/5: PMOS cascode bias diode (VBP about VIN-1.1 V)} 2860 580 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 3500 0 0 0 {name=CC model=cap_cmim w=35e-6 l=35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 -30 0 0 {name=l2301 lab=X2}
C {lab_pin.sym} 3500 30 0 0 {name=l2302 lab=VOUT}
T {CC 35x35 um cmim = 1.8 pF: Ahuja cap VOUT -> X2 (MNC2 source); the inner-loop damping at 5 mA goes as CC^2 (ss_cold bound), the outer margin at 10 uA as 1/CC^2 (tt/ff_hot bound); top plate on X2, bottom plate on VOUT} 3540 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/rhigh.sym} 3500 300 0 0 {name=RF w=0.5e-6 l=400e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 270 0 0 {name=l2501 lab=ISENSE}
C {lab_pin.sym} 3500 330 0 0 {name=l2502 lab=ISF}
T {RF 0.5 x 400 um rhigh (~1.2 MOhm, no DC current): with CF a ~100 kHz low-pass on the ISENSE share, so the sense -> bias loop
acts on the bias with load but adds little phase near the light-load crossover (~0.5 MHz in the GATE probe)} 3540 280 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 3500 500 0 0 {name=CF model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 470 0 0 {name=l2601 lab=ISF}
C {lab_pin.sym} 3500 530 0 0 {name=l2602 lab=VSS}
T {CF 30x30 um cmim = 1.35 pF: filter cap of RF (tau ~1.6 us)} 3540 480 0 0 0.2 0.2 {}
