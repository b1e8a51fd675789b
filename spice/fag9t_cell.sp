* fag9t_cell: nine-transistor cell, single-ended write, stacked differential read

.subckt fag9t_cell BL BLB WL RL VS VR VDD VSS

* storage pair
XP1 Q QB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* P2 sources from VS alone, so the write dip pulls QB down while P1 keeps lifting Q. Twice P1,
* because QB carries the long N1 gate and the wide N2 drain: it pulls QB down faster in the dip
* and lifts it faster once V_S returns (write of 0 at sf_hot 1.918 to 1.853 ns at 0.60 um)
XP2 QB Q VS VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
* long, so that N1 with its gate at 0.75 to 0.79 V during the write of 1 gives way to N3, and
* its threshold sigma falls from 27.9 mV at minimum size to 11.3 mV
XN1 Q QB VSS VSS sg13_lv_nmos w=0.15u l=0.80u ng=1
* as wide as N3, so that QB falls fast once N3 lifts Q past Vtn (threshold sigma 8.8 mV).
* At 3 um the write of 0 slows, since QB carries the extra drain
XN2 QB Q VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=1

* write access
* wide and boosted above VDD, because at VDD it lifts Q only to about 0.3 V against N1 at ss, -40 C.
* Wider loads the boosted word line more than it adds strength.
XN3 BL WL Q VSS sg13_lv_nmos w=1.50u l=0.13u ng=1

* read stacks, sized for bitline current alone
XN4 BL RL RB VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN6 RB QB VR VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN5 BLB RL RBB VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN7 RBB Q VR VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

.ends fag9t_cell
