* Test netlist: a subcircuit that instantiates itself
.subckt loop a vss
xn a a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
x1 a vss loop
.ends
