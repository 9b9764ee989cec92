v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cout: 600 pF output capacitor, a plain array of one cmim unit.} -400 -300 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VOUT}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CL model=cap_cmim w=74e-6 l=74e-6 m=73 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VOUT}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VSS}
T {CL 73 x (74 x 74 um) cmim: 73 x 8.21 pF = 600 pF (1.5 fF/um2); each unit 5476 um2, below the kit's 5625 um2 per MIM device (MIM.g)} 40 -20 0 0 0.2 0.2 {}
