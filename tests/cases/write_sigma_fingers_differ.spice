* write_sigma test netlist: the two fingers of N2 have different lengths
.subckt fag9t_array BL15 WL9 VDD VSS
X1 xr9c15_q WL9 BL15 VSS sg13_lv_nmos w=1.5u l=0.13u
X2 VSS xr9c15_qb xr9c15_q VSS sg13_lv_nmos w=0.15u l=0.8u
X3 xr9c15_qb xr9c15_q VSS VSS sg13_lv_nmos w=0.75u l=0.13u
X4 VSS xr9c15_q xr9c15_qb VSS sg13_lv_nmos w=0.75u l=0.2u
.ends fag9t_array
