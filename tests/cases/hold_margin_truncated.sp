* hold_margin generator input: fag9t_cell cut off in the middle of a device line

.subckt fag9t_cell BL BLB WL RL VS VR VDD VSS
XP1 Q QB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XP2 QB Q VS VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XN1 Q QB VSS VSS sg13_lv_nmos w=0.15u l=0.80u ng=1
XN2 QB Q
