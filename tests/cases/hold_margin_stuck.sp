* hold_margin stand-in: a cell pinned at Q = 1 whatever its gates see

.subckt fag9t_cell_opened BL BLB WL RL VS VR VDD VSS Q QB Q_GATE QB_GATE
r_q VDD Q 10k
r_qb QB VSS 10k
.ends fag9t_cell_opened
