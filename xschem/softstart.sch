v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {softstart of begin-rail: VREF -> MS (on with RUN) -> RSS -> SS, CSS to VSS, MD discharges SS while RUNB is high.} -400 -400 0 0 0.3 0.3 {}
T {tau = (10 kOhm VREF source + MS ~2 kOhm + RSS ~17.9 kOhm) x CSS 20 pF ~ 0.6 us typ; ss_cold (rhigh x1.425, cmim x1.1): ~0.83 us, 2 % in ~3.3 us.} -400 -370 0 0 0.25 0.25 {}
T {Power-down: MS off, SS held at VSS by MD, so VREF draws no current. Charge drawn from VREF per enable = CSS x VREF ~ 12 pC.} -400 -345 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MS l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=RUN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=N1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {MS: W 2u L 1u; series switch, ~2 kOhm at gate 2.7 V, source 0.6 V (ss_cold), small against RSS; ~10 fF gate on RUN} 60 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 0 0 0 {name=RSS w=1e-6 l=12e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=N1}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=SS}
T {RSS: w 1u l 12u, ~17.9 kOhm typ; with 10 kOhm source and MS sets tau ~0.6 us with 20 pF} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=CSS model=cap_cmim w=25.8e-6 l=25.8e-6 m=20 spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l7 lab=SS}
C {lab_pin.sym} 300 230 0 0 {name=l8 lab=VSS}
T {CSS: 20 x 1 pF units (25.8 um square), 20 pF for kT/C (~14 uV at SS, ~29 uV out); top plate on SS} 340 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MD l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=SS}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=RUNB}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=VSS}
T {MD: W 1u L 2u; discharge, ~0.2 us to empty CSS; long L keeps its off leakage (through ~30 kOhm) far below 0.1 mV at SS, 125 C} 60 160 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=VREF}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=SS}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=RUN}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=RUNB}
T {VIN: port only (the switches' gates come at VIN level on RUN/RUNB); no device needs it.} -400 -60 0 0 0.2 0.2 {}
