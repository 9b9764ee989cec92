v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {pass: hv PMOS pass device, GATE pull-up while RUN is low, and the 19 uA minimum load.} -400 -500 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=GATE}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=VOUT}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=RUN}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPASS l=0.5u w=150u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l101 lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l102 lab=GATE}
C {lab_pin.sym} 20 30 0 0 {name=l103 lab=VOUT}
C {lab_pin.sym} 20 0 0 0 {name=l104 lab=VIN}
T {MPASS 150/0.5 (50 fingers of 3 um): sized at ss, 2.7 V, 125 C, 5 mA, where the pass needs the most drive: GATE sits at 0.91 V there,
so the ea's output NMOS cascode stays saturated (120 um needed 0.75 V and left it in triode, design review V1); a wider pass adds gate
capacitance that lowers the light-load loop margin (200 um cost 6 deg at 10 uA)} 60 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RMIN w=1u l=240u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l201 lab=VOUT}
C {lab_pin.sym} 0 330 0 0 {name=l202 lab=VSS}
T {RMIN 1 x 240 um rppd (62 kOhm, 19 uA at 1.2 V): minimum load. It lifts gm_pass at 10 uA about 2.4 times, which sets the light-load
loop bound, so the ea's cascode current (and its referred mismatch) can stay fixed and small; it also holds GATE lower at ff_hot,
10 uA, for the ea's output headroom. It draws nothing from VIN in power-down, and takes VOUT to 0 V after a disable} 60 280 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MPU l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l301 lab=VIN}
C {lab_pin.sym} -20 600 0 0 {name=l302 lab=RUN}
C {lab_pin.sym} 20 630 0 0 {name=l303 lab=GATE}
C {lab_pin.sym} 20 600 0 0 {name=l304 lab=VIN}
T {MPU 2/0.5: holds GATE at VIN while RUN is low (ea unbiased then); off with RUN at VIN} 60 580 0 0 0.2 0.2 {}
