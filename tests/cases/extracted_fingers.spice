* ea, extracted by Magic
.subckt ea A B G VSS
X0 A G B VSS sg13_hv_nmos ad=3p pd=10u as=2p ps=8u w=10u l=1u pre_layout=0
X1 B G A VSS sg13_hv_nmos ad=5p pd=12u as=7p ps=14u w=10u l=1u pre_layout=0
X2 A G B VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=1u pre_layout=0
X3 A G B VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=2u pre_layout=0
X4 VSS VSS VSS VSS sg13_hv_nmos ad=0 pd=0 as=0.2n ps=1.7m w=10u l=1u pre_layout=0
X5 A B VSS rhigh l=40u w=0.5u
Cw1 A VSS 1.5e-15
.ends ea
