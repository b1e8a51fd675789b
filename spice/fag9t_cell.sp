* fag9t_cell: nine-transistor cell, single-ended write, stacked differential read

.subckt fag9t_cell BL BLB WL RL VS VR VDD VSS

* storage pair
XP1 Q QB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* P2 sources from VS alone, so the write dip pulls QB down while P1 keeps lifting Q
XP2 QB Q VS VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* minimum width, so P1 wins while QB rests near |Vtp| in the dip (write of 1)
XN1 Q QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* twice N1, so that QB falls fast once N3 lifts Q past Vtn. The kick couples into QB through
* the drawn word line and slowed the write of 1 at ss, -40 C by 0.6 ns with N2 at 0.3 um
XN2 QB Q VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1

* write access
* wide and boosted above VDD, because at VDD it lifts Q only to about 0.3 V against N1 at ss, -40 C
XN3 BL WL Q VSS sg13_lv_nmos w=1.50u l=0.13u ng=1

* read stacks, sized for bitline current alone
XN4 BL RL RB VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN6 RB QB VR VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN5 BLB RL RBB VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN7 RBB Q VR VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

.ends fag9t_cell
