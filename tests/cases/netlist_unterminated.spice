* Test netlist: a subcircuit without its .ends
.subckt inv y a vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
