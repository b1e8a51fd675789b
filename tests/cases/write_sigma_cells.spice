* write_sigma test netlist: two cells of a flat extracted array, the shifted one with N2 in two fingers
.subckt fag9t_array BL14 BL15 WL9 VS9 VDD VSS
X1 xr9c15_q WL9 BL15 VSS sg13_lv_nmos ad=0.26p pd=1.9u as=0.28p ps=1.8u w=1.5u l=0.13u
X2 VSS xr9c15_qb xr9c15_q VSS sg13_lv_nmos ad=0.1p pd=1u as=0.26p ps=1.9u w=0.15u l=0.8u
X3 xr9c15_qb xr9c15_q VSS VSS sg13_lv_nmos ad=0.3p pd=2.2u as=0.1p ps=1u w=1e-06 l=0.13u
X4 VSS xr9c15_q xr9c15_qb VSS sg13_lv_nmos w=0.5u l=0.13u
X5 xr9c15_qb xr9c15_q VS9 VDD sg13_lv_pmos w=0.3u l=0.13u
X6 xr9c15_q xr9c15_qb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X7 xr9c14_q WL9 BL14 VSS sg13_lv_nmos w=3u l=0.13u
X8 VSS xr9c14_qb xr9c14_q VSS sg13_lv_nmos w=0.15u l=0.13u
X9 xr9c14_qb xr9c14_q VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends fag9t_array
