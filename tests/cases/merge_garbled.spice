* a transistor with a size that is not a number
.subckt cell A B G VSS
X0 A G B VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=5u l=0.3u
X1 B G A VSS sg13_lv_nmos ad=one pd=4u as=1p ps=4u w=5u l=0.3u
.ends
