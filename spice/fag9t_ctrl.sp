* fag9t_ctrl: input registers, access qualification and sequence gates

.subckt fag9t_ctrl CLK EN WE A0 A1 A2 A3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 READY PCH_HOLD VS_HOLD VR_HOLD D1 D2 D3 D4 D5 D6 D7 D8 START RA0 RA1 RA2 RA3 WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15 RDEN VSEN WLEN KICKEN SAE WEN PCHOFF VDD VSS

* clock, gated by READY
* the gate's latch is open while CLK is low, which is when READY changes, so no register
* clock pin moves in standby and a wake-up clocks from the next rising edge
xgate CKG CLK READY VDD VSS sg13g2_lgcp_1
* drives the 22 register clock pins, 2.8 fF each and about 61 fF in all, with 0.13 ns edges at ss, 85 C
xck CK CKG VDD VSS sg13g2_buf_8

* address, write enable and data
xfa0 RA0 CK A0 VDD VDD VSS sg13g2_dfrbpq_1
xfa1 RA1 CK A1 VDD VDD VSS sg13g2_dfrbpq_1
xfa2 RA2 CK A2 VDD VDD VSS sg13g2_dfrbpq_1
xfa3 RA3 CK A3 VDD VDD VSS sg13g2_dfrbpq_1
xfwe WEQ CK WE VDD VDD VSS sg13g2_dfrbpq_1
xfd0 WD0 CK DIN0 VDD VDD VSS sg13g2_dfrbpq_1
xfd1 WD1 CK DIN1 VDD VDD VSS sg13g2_dfrbpq_1
xfd2 WD2 CK DIN2 VDD VDD VSS sg13g2_dfrbpq_1
xfd3 WD3 CK DIN3 VDD VDD VSS sg13g2_dfrbpq_1
xfd4 WD4 CK DIN4 VDD VDD VSS sg13g2_dfrbpq_1
xfd5 WD5 CK DIN5 VDD VDD VSS sg13g2_dfrbpq_1
xfd6 WD6 CK DIN6 VDD VDD VSS sg13g2_dfrbpq_1
xfd7 WD7 CK DIN7 VDD VDD VSS sg13g2_dfrbpq_1
xfd8 WD8 CK DIN8 VDD VDD VSS sg13g2_dfrbpq_1
xfd9 WD9 CK DIN9 VDD VDD VSS sg13g2_dfrbpq_1
xfd10 WD10 CK DIN10 VDD VDD VSS sg13g2_dfrbpq_1
xfd11 WD11 CK DIN11 VDD VDD VSS sg13g2_dfrbpq_1
xfd12 WD12 CK DIN12 VDD VDD VSS sg13g2_dfrbpq_1
xfd13 WD13 CK DIN13 VDD VDD VSS sg13g2_dfrbpq_1
xfd14 WD14 CK DIN14 VDD VDD VSS sg13g2_dfrbpq_1
xfd15 WD15 CK DIN15 VDD VDD VSS sg13g2_dfrbpq_1

* access flag, captured with READY and cleared by the last timer tap
* it has the same clock-to-Q path as the address, so the timer starts no earlier than the decoder
xen ENR EN READY VDD VSS sg13g2_and2_1
xd8 D8B D8 VDD VSS sg13g2_inv_1
xfact START CK ENR D8B VDD VSS sg13g2_dfrbpq_1

* read and write cycles
xrd READ WEQ START VDD VSS sg13g2_nor2b_1
xwr WRITE START WEQ VDD VSS sg13g2_and2_1

* inverted taps and holds
xd4 D4B D4 VDD VSS sg13g2_inv_1
xd5 D5B D5 VDD VSS sg13g2_inv_1
xd6 D6B D6 VDD VSS sg13g2_inv_1
xd7 D7B D7 VDD VSS sg13g2_inv_1
xhp PHB PCH_HOLD VDD VSS sg13g2_inv_1
xhs VSHB VS_HOLD VDD VSS sg13g2_inv_1
xhr VRHB VR_HOLD VDD VSS sg13g2_inv_1

* read: RL and VR from D1 to D4, SAE from D3 to D7
* RL ends a stage after SAE, once the amplifiers have decided, so that the falling line of each
* column stops well above VSS. SAE ends at D7, which follows D3 by the flat stage's delay however
* slow the chain is, so a slow chain delays the read instead of leaving SAE unfired.
xrden RDENI READ D1 D4B VRHB VDD VSS sg13g2_and4_1
xrdenb RDEN RDENI VDD VSS sg13g2_buf_2
xsae SAEI READ D3 D7B VDD VSS sg13g2_and3_2
* 16 amplifiers and 12 fF of wire, about 125 fF, which a buf_4 took 430 ps to raise
xsaeb SAE SAEI VDD VSS sg13g2_buf_16

* write: VS low from D1 to D5, WL lifted from D3 to D6, WL from D2 to D7, BL driven until the
* access flag clears at D8
* the lift waits a whole stage for WL to settle and lasts two stages before VS returns. It ends
* a stage before WL falls, because a word line let go under a lifted rail leaves the rail's
* charge to fewer loads and pushed it 90 mV higher at ff, 85 C.
xvsen VSENI WRITE D1 D5B VSHB VDD VSS sg13g2_and4_2
* VSEN drives the wide stacks of 16 row drivers
xvsenb VSEN VSENI VDD VSS sg13g2_buf_8
xwlen WLENI WRITE D2 D7B VDD VSS sg13g2_and3_1
xwlenb WLEN WLENI VDD VSS sg13g2_buf_2
xkick KICKENI WRITE D3 D6B VDD VSS sg13g2_and3_1
xkickb KICKEN KICKENI VDD VSS sg13g2_buf_1
* the driver lets go only with the access flag, a stage after WLEN falls, because WL takes
* most of a stage to fall at ss, -40 C and a bitline released early could rewrite the row
xwenb WEN WRITE VDD VSS sg13g2_buf_2

* precharge off for the whole access, on again once START clears
xpch PCHOFFI START PHB VDD VSS sg13g2_and2_1
xpchb PCHOFF PCHOFFI VDD VSS sg13g2_buf_4
.ends fag9t_ctrl
