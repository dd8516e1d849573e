* four-finger transistor, a two-finger copy with another length, and MIM units
.subckt cell A B G OUT VDD VSS
X0 A G B VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=5u l=0.3u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.3u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u
+ w=5u l=0.3u pre_layout=0
X3 B G A VSS sg13_lv_nmos ad=2p pd=8u as=1p ps=4u w=5u l=0.3u pre_layout=0
X4 A G B VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.2u pre_layout=0
X5 A G B VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.2u pre_layout=0
X6 OUT A cap_cmim l=5.72u w=5.72u
X7 OUT A cap_cmim l=5.72u w=5.72u
X8 A OUT cap_cmim l=5.72u w=5.72u
X9 VSS VSS VSS VSS sg13_lv_pmos ad=1p pd=4u as=3p ps=6u w=2u l=0.3u pre_layout=0 m=2
C0 A VSS 1.5f
C1 OUT B 0.25f
.ends
