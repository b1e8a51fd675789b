* fag9t_sense: StrongARM sense amplifier, NOR set-reset latch, output inverter

.subckt fag9t_sense BL BLB SAE DOUT VDD VSS

* input pair
* 1 um^2 each for 5.5 mV threshold offset across the pair, at the widest W/L that area allows
* with L = 0.3u, to keep the overdrive and with it the current-factor term low
XN1 XL BL TAIL VSS sg13_lv_nmos w=3.3u l=0.3u ng=1
XN2 XR BLB TAIL VSS sg13_lv_nmos w=3.3u l=0.3u ng=1

* line balance
* the write access devices and the write driver sit on BL alone and leave BLB about 21 fF
* lighter. The input pair pulls the same kickback charge from both lines when the tail
* fires, so unequal lines move apart by it, 150 mV toward reading 1 at tt. This gate in
* inversion adds about 21 fF to BLB and must follow any change of the load on BL
XCBAL VSS BLB VSS VSS sg13_lv_nmos w=1.65u l=1.0u ng=1

* tail
* a wider tail raises the input overdrive and with it the offset, a narrower one slows ss_cold
XN0 TAIL SAE VSS VSS sg13_lv_nmos w=3.0u l=0.13u ng=1

* integration capacitors
* about 40 fF each while XL and XR are above threshold. They lengthen the integration before the
* cross-coupled pair conducts, which cuts the offset that pair refers to the input from 1.9 to 0.8
* times its own. They fall away as the nodes discharge, so regeneration stays fast
XC1 VSS XL VSS VSS sg13_lv_nmos w=3.0u l=1.0u ng=1
XC2 VSS XR VSS VSS sg13_lv_nmos w=3.0u l=1.0u ng=1

* cross-coupled pair
* the nmos threshold mismatch is the largest term after the input pair, so 0.9 um^2 each
XN3 OL OR XL VSS sg13_lv_nmos w=2.5u l=0.35u ng=1
XN4 OR OL XR VSS sg13_lv_nmos w=2.5u l=0.35u ng=1
* pmos threshold mismatch reaches the input at a quarter or less, so these stay small for speed
XP3 OL OR VDD VDD sg13_lv_pmos w=1.0u l=0.2u ng=1
XP4 OR OL VDD VDD sg13_lv_pmos w=1.0u l=0.2u ng=1

* precharge
XP1 OL SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XP2 OR SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XP5 XL SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XP6 XR SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* output inverters
* the latch must not load OL and OR itself, because its input capacitance depends on the stored
* state and biased the decision toward the previous one by 40 mV. They switch near mid-supply,
* and at 120 mV the losing output dips no lower than 0.62 V, which keeps its inverter below 0.1 V
XN5 SET OL VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XP7 SET OL VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XN6 RESET OR VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XP8 RESET OR VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1

* set-reset latch
* a reset raises QB only after Q falls, through the pmos stack, and that path sets the falling
* decision time, so XP12 is wider than XP10. The devices on SET and RESET must stay matched,
* because unequal loads there shifted the offset by 1.5 mV
XN7 Q RESET VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XN8 Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP9 PQ RESET VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1
XP10 Q QB PQ VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XN9 QB SET VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XN10 QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP11 PQB SET VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1
XP12 QB Q PQB VDD sg13_lv_pmos w=2.0u l=0.13u ng=1

* output inverter
* edges of about 60 ps into a kit buffer input and 10 fF of wire
XN11 DOUT QB VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XP13 DOUT QB VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1

.ends fag9t_sense
