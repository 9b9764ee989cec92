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
Currents at ISENSE = 0 (ISNK = ISRC = 1 uA): reference 2, tail 6, sinks 6+6, loads 3+3, biases 1+1+1.} -400 -700 0 0 0.3 0.3 {}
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
T {MPB 8/8: reference diode on ISNK; carries ISNK + ISRC + ISENSE/4 (2 uA at no load); strong inversion} 60 -20 0 0 0.2 0.2 {}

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
C {lab_pin.sym} -20 800 0 0 {name=l502 lab=ISENSE}
C {lab_pin.sym} 20 830 0 0 {name=l503 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l504 lab=VSS}
T {MNIC 2/4: ISENSE/8 into the reference: sense 1:240 x 1/8 = load/1920; ~2.6 uA at 5 mA, about x2 on every branch} 60 780 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MNIL l=8u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l2401 lab=ISNK}
C {lab_pin.sym} -20 1000 0 0 {name=l2402 lab=ISRC}
C {lab_pin.sym} 20 1030 0 0 {name=l2403 lab=NIL}
C {lab_pin.sym} 20 1000 0 0 {name=l2404 lab=VSS}
T {MNIL 6/8 on the ISRC gate: caps the ISENSE share near 3 x ISRC (x2.5 at most), so a pass in dropout
(sense current tens of uA) cannot starve the tail and latch GATE low with FB above the input range} 60 980 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MPT l=8u w=24u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l601 lab=VIN}
C {lab_pin.sym} 680 0 0 0 {name=l602 lab=ISNK}
C {lab_pin.sym} 720 30 0 0 {name=l603 lab=TAIL}
C {lab_pin.sym} 720 0 0 0 {name=l604 lab=VIN}
T {MPT 24/8: tail 6 uA (3x MPB); Vsd margin at CM 0.65 V, 2.7 V} 760 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 700 200 0 0 {name=MP1 l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l701 lab=TAIL}
C {lab_pin.sym} 680 200 0 0 {name=l702 lab=INP}
C {lab_pin.sym} 720 230 0 0 {name=l703 lab=X1}
C {lab_pin.sym} 720 200 0 0 {name=l704 lab=TAIL}
T {MP1 20/10: input pair, 200 um2 for offset; own well at TAIL (no body effect, CM down to 0 V)} 760 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 700 400 0 0 {name=MP2 l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l801 lab=TAIL}
C {lab_pin.sym} 680 400 0 0 {name=l802 lab=INN}
C {lab_pin.sym} 720 430 0 0 {name=l803 lab=X2}
C {lab_pin.sym} 720 400 0 0 {name=l804 lab=TAIL}
T {MP2 20/10: input pair, matched to MP1} 760 380 0 0 0.2 0.2 {}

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

C {sg13g2_pr/sg13_hv_nmos.sym} 1400 400 0 0 {name=MNC1 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l1301 lab=Y1}
C {lab_pin.sym} 1380 400 0 0 {name=l1302 lab=VBN}
C {lab_pin.sym} 1420 430 0 0 {name=l1303 lab=X1}
C {lab_pin.sym} 1420 400 0 0 {name=l1304 lab=VSS}
T {MNC1 20/1: NMOS cascode, diode side} 1460 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1400 600 0 0 {name=MNC2 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l1401 lab=GATE}
C {lab_pin.sym} 1380 600 0 0 {name=l1402 lab=VBN}
C {lab_pin.sym} 1420 630 0 0 {name=l1403 lab=X2}
C {lab_pin.sym} 1420 600 0 0 {name=l1404 lab=VSS}
T {MNC2 20/1: output cascode = Ahuja current buffer; wide and short for gm (its gm/Cc pole)} 1460 580 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MPL1 l=6u w=24u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l1501 lab=VIN}
C {lab_pin.sym} 2080 0 0 0 {name=l1502 lab=Y1}
C {lab_pin.sym} 2120 30 0 0 {name=l1503 lab=Z1}
C {lab_pin.sym} 2120 0 0 0 {name=l1504 lab=VIN}
T {MPL1 24/6: load 3 uA, long channel, strong inversion, low Vdsat for the GATE ceiling} 2160 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2100 200 0 0 {name=MPL2 l=6u w=24u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l1601 lab=VIN}
C {lab_pin.sym} 2080 200 0 0 {name=l1602 lab=Y1}
C {lab_pin.sym} 2120 230 0 0 {name=l1603 lab=Z2}
C {lab_pin.sym} 2120 200 0 0 {name=l1604 lab=VIN}
T {MPL2 24/6: load, matched to MPL1} 2160 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2100 400 0 0 {name=MPC1 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l1701 lab=Z1}
C {lab_pin.sym} 2080 400 0 0 {name=l1702 lab=VBP}
C {lab_pin.sym} 2120 430 0 0 {name=l1703 lab=Y1}
C {lab_pin.sym} 2120 400 0 0 {name=l1704 lab=VIN}
T {MPC1 20/1: PMOS cascode of the wide-swing mirror (load gates on Y1)} 2160 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2100 600 0 0 {name=MPC2 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l1801 lab=Z2}
C {lab_pin.sym} 2080 600 0 0 {name=l1802 lab=VBP}
C {lab_pin.sym} 2120 630 0 0 {name=l1803 lab=GATE}
C {lab_pin.sym} 2120 600 0 0 {name=l1804 lab=VIN}
T {MPC2 20/1: output PMOS cascode; wide for a GATE ceiling near VIN-0.2 V} 2160 580 0 0 0.2 0.2 {}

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

C {sg13g2_pr/cap_cmim.sym} 3500 0 0 0 {name=CC model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 -30 0 0 {name=l2301 lab=X2}
C {lab_pin.sym} 3500 30 0 0 {name=l2302 lab=VOUT}
T {CC 73x73 um cmim = 8 pF: Ahuja cap VOUT -> X2 (MNC2 source); sized for 10 uA at ff_hot; top plate on X2, bottom plate on VOUT} 3540 -20 0 0 0.2 0.2 {}
