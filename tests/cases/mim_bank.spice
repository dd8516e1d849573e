* MIM capacitors in two subcircuits, for mim_capacitance
.subckt pair a b c
XC1 a b cap_cmim w=10u l=20u m=1
XC2 b c cap_cmim
+ w=5u l=5u m=2
XC3 a c cap_cmim l=5u
XC4 a c cap_cmim w=2..5u l=5u
XR1 a c rppd w=1u l=1u
XC5[2] a b cap_cmim w=5u l=5u m=1
XC5[1] a b cap_cmim w=5u l=5u m=1
XC5[0] a b cap_cmim w=5u l=5u m=1
XC50 a b cap_cmim w=1u l=1u m=1
.ends

.subckt other a b
XC1 a b cap_cmim w=1u l=1u m=1
.ends
