* hold_margin stand-in: two sharp inverters that switch at q_threshold and qb_threshold

.subckt fag9t_cell_opened BL BLB WL RL VS VR VDD VSS Q QB Q_GATE QB_GATE
b_q q_drive VSS v = v(VDD, VSS) * 0.5 * (1 - tanh((v(Q_GATE, VSS) - q_threshold) / 1m))
r_q q_drive Q 10k
c_q Q VSS 10f
b_qb qb_drive VSS v = v(VDD, VSS) * 0.5 * (1 - tanh((v(QB_GATE, VSS) - qb_threshold) / 1m))
r_qb qb_drive QB 10k
c_qb QB VSS 10f
.ends fag9t_cell_opened
