* fag9t_timer: self-timing chain, taps D1 to D8 rise one stage apart after START

.subckt fag9t_timer START D1 D2 D3 D4 D5 D6 D7 D8 VDD VSS
xs1 START D1 START VDD VSS fag9t_timer_stage
xs2 D1 D2 START VDD VSS fag9t_timer_stage
xs3 D2 D3 START VDD VSS fag9t_timer_stage
xs4 D3 D4 START VDD VSS fag9t_timer_stage
* half a stage from D4 to D5, because V_S returns at D5 and the write of 0 waits for it
xs5 D4 D5 START VDD VSS fag9t_timer_stage_short
xs6 D5 D6 START VDD VSS fag9t_timer_stage
xs7 D6 D7 START VDD VSS fag9t_timer_stage
xs8 D7 D8 START VDD VSS fag9t_timer_stage
.ends fag9t_timer

* rising edges are slow and falling edges fast. START low pulls every slow node up at once, so
* the taps clear together instead of one stage after another.
.subckt fag9t_timer_stage IN OUT START VDD VSS
XP1 SLOW IN VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
* same strength as XP1, so a tap falls one fast stage after START
XP3 SLOW START VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
* long pull-down sets the stage delay
XN1 SLOW IN VSS VSS sg13_lv_nmos w=0.30u l=1.00u ng=1
* gate load on the slow node
XC1 VSS SLOW VSS VSS sg13_lv_nmos w=1.00u l=1.00u ng=1
XP2 OUT SLOW VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XN2 OUT SLOW VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
.ends fag9t_timer_stage

.subckt fag9t_timer_stage_short IN OUT START VDD VSS
XP1 SLOW IN VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XP3 SLOW START VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XN1 SLOW IN VSS VSS sg13_lv_nmos w=0.30u l=0.50u ng=1
XC1 VSS SLOW VSS VSS sg13_lv_nmos w=1.00u l=1.00u ng=1
XP2 OUT SLOW VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XN2 OUT SLOW VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
.ends fag9t_timer_stage_short
