* Test netlist: two levels of subcircuits over kit MOSFET wrappers
.subckt inv y a vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends

.subckt pair a b vdd vss
x1 m a vdd vss inv
x2 b m vdd vss inv
xc a vss cap_cmim w=1u l=1u m=1
.ends pair

.SUBCKT top in out vdd vss
x1 mid in vdd vss pair
* an instance continued on a second line
x2 out
+ mid vdd vss pair
xm out in vss vss sg13_lv_nmos w=2u l=0.3u ng=2 m=4
xw out vss cparasitic C=20f
.ENDS
