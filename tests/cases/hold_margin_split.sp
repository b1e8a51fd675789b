* hold_margin generator input: fag9t_cell in lower case with its ports in another order, a
* pull-down of q in two parts, a continued line and a storage device written source first

.subckt fag9t_cell vdd vss bl blb wl rl vs vr
xp1 q qb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xp2 vs q qb vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xn1a q qb vss vss sg13_lv_nmos w=0.15u l=0.40u ng=1
xn1b q qb vss vss sg13_lv_nmos
+ w=0.15u l=0.40u ng=1
xn2 qb q vss vss sg13_lv_nmos w=1.50u l=0.13u ng=1
xn3 bl wl q vss sg13_lv_nmos w=1.50u l=0.13u ng=1
xn4 bl rl rb vss sg13_lv_nmos w=0.30u l=0.13u ng=1
xn6 rb qb vr vss sg13_lv_nmos w=0.30u l=0.13u ng=1
xn5 blb rl rbb vss sg13_lv_nmos w=0.30u l=0.13u ng=1
xn7 rbb q vr vss sg13_lv_nmos w=0.30u l=0.13u ng=1
.ends fag9t_cell
