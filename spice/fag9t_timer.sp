* fag9t_timer: self-timing chain, with D5 from a temperature-flat stage

.subckt fag9t_timer START D1 D2 D3 D4 D5 D6 D7 D8 VDD VSS
xs1 START D1 START VDD VSS fag9t_timer_stage
xs2 D1 D2 START VDD VSS fag9t_timer_stage
xs3 D2 D3 START VDD VSS fag9t_timer_stage
xs4 D3 D4 START VDD VSS fag9t_timer_stage
* V_S returns at D5, a fixed time after D1 at every temperature, because the write of 1 wants
* the dip as long as the chain made it at ss, -40 C, and the write of 0 at 85 C waits for its end
xs5 D1 D5 VDD VSS fag9t_timer_flat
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

* temperature-flat stage: a poly resistor into a MIM capacitor, sensed by a long-channel inverter.
* T is 2.04 ns at ss_cold, the chain's D1 to D5 there before this stage, and moves by about 52 ps
* for each micrometre of XR1.
.subckt fag9t_timer_flat IN OUT VDD VSS
* input inverter, loaded by XPD, XND, XNR, XPO1 and XNO1
XPI INB IN VDD VDD sg13_lv_pmos w=3.0u l=0.13u ng=2
XNI INB IN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
* wide pull-up so that its on-resistance, which rises with temperature, stays small beside XR1 and XR2
XPD DRV INB VDD VDD sg13_lv_pmos w=4.0u l=0.13u ng=2
XND DRV INB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* timing resistor
* rhigh falls with temperature and rppd rises, and XR2 takes about a tenth of the total to
* cancel them. XR1 is 1 um wide to keep its mismatch down, and its length trims T.
XR1 DRV MID VSS rppd w=1.0u l=23.65u
XR2 MID RC VSS rhigh w=2.0u l=0.7u
* 132 um2, about 200 fF, well above the gate and wiring load on RC
XC1 RC VSS cap_cmim w=11.5u l=11.5u
* empties XC1 while IN is low, so every start begins from 0 V
XNR RC INB VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=1

* sensing inverter
* Long channels give the gain that a 0.2 V/ns ramp needs. The pull-up is three times as wide as
* the pull-down, which keeps the switching point within a few mV over temperature.
XP1 X1 RC VDD VDD sg13_lv_pmos w=4.5u l=0.50u ng=1
XN1 X1 RC VSS VSS sg13_lv_nmos w=1.5u l=0.50u ng=1
* small, so that X1 sees a light load
XP2 X2 X1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XN2 X2 X1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* sharpens the edge into the NOR
XP3 SB X2 VDD VDD sg13_lv_pmos w=3.0u l=0.13u ng=1
XN3 SB X2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1

* OUT is IN and the sensed ramp, so OUT falls two gates after IN without waiting for XC1
* series pull-up sized for a rise under 150 ps into about 10 fF
XPO1 PO INB VDD VDD sg13_lv_pmos w=3.0u l=0.13u ng=2
XPO2 OUT SB PO VDD sg13_lv_pmos w=3.0u l=0.13u ng=2
XNO1 OUT INB VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XNO2 OUT SB VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
.ends fag9t_timer_flat
