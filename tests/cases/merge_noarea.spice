* a transistor without its drain area
.subckt cell A B G VSS
X0 A G B VSS sg13_lv_nmos pd=4u as=2p ps=8u w=5u l=0.3u
.ends
