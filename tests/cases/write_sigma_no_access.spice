* write_sigma test netlist: the cell's access device is missing
.subckt fag9t_array BL15 WL9 VDD VSS
X2 VSS xr9c15_qb xr9c15_q VSS sg13_lv_nmos w=0.15u l=0.8u
X3 xr9c15_qb xr9c15_q VSS VSS sg13_lv_nmos w=1.5u l=0.13u
.ends fag9t_array
