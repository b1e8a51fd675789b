* fag9t_rowdec: 2+2 predecode, row select and the WL, RL, VS and VR drivers of 16 rows

.subckt fag9t_rowdec A0 A1 A2 A3 RDEN VSEN WLEN KICKEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RL0 RL1 RL2 RL3 RL4 RL5 RL6 RL7 RL8 RL9 RL10 RL11 RL12 RL13 RL14 RL15 VS0 VS1 VS2 VS3 VS4 VS5 VS6 VS7 VS8 VS9 VS10 VS11 VS12 VS13 VS14 VS15 VR0 VR1 VR2 VR3 VR4 VR5 VR6 VR7 VR8 VR9 VR10 VR11 VR12 VR13 VR14 VR15 VDD VSS

* address inverters
XPA0 AB0 A0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNA0 AB0 A0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPA1 AB1 A1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNA1 AB1 A1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPA2 AB2 A2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNA2 AB2 A2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPA3 AB3 A3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNA3 AB3 A3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* predecode of A1 A0 and A3 A2
xpl0 AB0 AB1 PL0 VDD VSS fag9t_rowdec_and2
xpl1 A0 AB1 PL1 VDD VSS fag9t_rowdec_and2
xpl2 AB0 A1 PL2 VDD VSS fag9t_rowdec_and2
xpl3 A0 A1 PL3 VDD VSS fag9t_rowdec_and2
xph0 AB2 AB3 PH0 VDD VSS fag9t_rowdec_and2
xph1 A2 AB3 PH1 VDD VSS fag9t_rowdec_and2
xph2 AB2 A3 PH2 VDD VSS fag9t_rowdec_and2
xph3 A2 A3 PH3 VDD VSS fag9t_rowdec_and2

* word-line boost rail
xboost KICKEN VWL VDD VSS fag9t_rowdec_boost

* rows
xr0 PL0 PH0 RDEN VSEN WLEN WL0 RL0 VS0 VR0 VWL VDD VSS fag9t_rowdec_row
xr1 PL1 PH0 RDEN VSEN WLEN WL1 RL1 VS1 VR1 VWL VDD VSS fag9t_rowdec_row
xr2 PL2 PH0 RDEN VSEN WLEN WL2 RL2 VS2 VR2 VWL VDD VSS fag9t_rowdec_row
xr3 PL3 PH0 RDEN VSEN WLEN WL3 RL3 VS3 VR3 VWL VDD VSS fag9t_rowdec_row
xr4 PL0 PH1 RDEN VSEN WLEN WL4 RL4 VS4 VR4 VWL VDD VSS fag9t_rowdec_row
xr5 PL1 PH1 RDEN VSEN WLEN WL5 RL5 VS5 VR5 VWL VDD VSS fag9t_rowdec_row
xr6 PL2 PH1 RDEN VSEN WLEN WL6 RL6 VS6 VR6 VWL VDD VSS fag9t_rowdec_row
xr7 PL3 PH1 RDEN VSEN WLEN WL7 RL7 VS7 VR7 VWL VDD VSS fag9t_rowdec_row
xr8 PL0 PH2 RDEN VSEN WLEN WL8 RL8 VS8 VR8 VWL VDD VSS fag9t_rowdec_row
xr9 PL1 PH2 RDEN VSEN WLEN WL9 RL9 VS9 VR9 VWL VDD VSS fag9t_rowdec_row
xr10 PL2 PH2 RDEN VSEN WLEN WL10 RL10 VS10 VR10 VWL VDD VSS fag9t_rowdec_row
xr11 PL3 PH2 RDEN VSEN WLEN WL11 RL11 VS11 VR11 VWL VDD VSS fag9t_rowdec_row
xr12 PL0 PH3 RDEN VSEN WLEN WL12 RL12 VS12 VR12 VWL VDD VSS fag9t_rowdec_row
xr13 PL1 PH3 RDEN VSEN WLEN WL13 RL13 VS13 VR13 VWL VDD VSS fag9t_rowdec_row
xr14 PL2 PH3 RDEN VSEN WLEN WL14 RL14 VS14 VR14 VWL VDD VSS fag9t_rowdec_row
xr15 PL3 PH3 RDEN VSEN WLEN WL15 RL15 VS15 VR15 VWL VDD VSS fag9t_rowdec_row
.ends fag9t_rowdec

.subckt fag9t_rowdec_and2 A B Y VDD VSS
XP1 YB A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XP2 YB B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XN1 YB A M VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XN2 M B VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
* when both inputs fall together the channel charge pulled M 0.5 V below VSS, and YB at VDD
* then put 1.8 V across XN1, so a gate capacitor of ten times the node's own holds M
XCM VSS M VSS VSS sg13_lv_nmos w=1.00u l=1.00u ng=1
* drives four row selects
XP3 Y YB VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XN3 Y YB VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
.ends fag9t_rowdec_and2

.subckt fag9t_rowdec_row PL PH RDEN VSEN WLEN WL RL VS VR VWL VDD VSS

* row select
XPS1 SELB PL VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XPS2 SELB PH VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNS1 SELB PL MS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XNS2 MS PH VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
* holds MS near VSS when PL and PH fall together, as in the predecoder. 1 um2 let MS fall to
* -0.176 V as a written row was left for the next at ss, -40 C, 1.32 V, which put 1.561 V
* across XNS1; at 2 um2 it falls to -0.119 V
XCS VSS MS VSS VSS sg13_lv_nmos w=2.00u l=1.00u ng=1
XPS3 SEL SELB VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNS3 SEL SELB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* word line from the boosted rail
* the gate stage sits on VWL as well, so an unselected driver sees no gate-source voltage while the rail is lifted
XPW1 WLB SEL VWL VWL sg13_lv_pmos w=0.30u l=0.13u ng=1
XPW2 WLB WLEN VWL VWL sg13_lv_pmos w=0.30u l=0.13u ng=1
* the enable sits on top of the stack, so in an unselected row the inner node rests near
* WLEN - Vtn, not at a ground that WLEN falling would pull below VSS under a boosted WLB
XNW1 WLB WLEN MW VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNW2 MW SEL VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
* SEL of an unselected row can pulse high while the address changes, and its fall pulled the
* floating MW 0.29 V below VSS at tt, 1.32 V, so MW, MR and MV carry gate capacitors like MS
XCW VSS MW VSS VSS sg13_lv_nmos w=1.00u l=1.00u ng=1
* 16 write gates of 1.5 um and the row wire
XPW3 WL WLB VWL VWL sg13_lv_pmos w=2.00u l=0.13u ng=1
XNW3 WL WLB VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1

* read line and read foot
XPR1 RDB SEL VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XPR2 RDB RDEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNR1 RDB RDEN MR VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNR2 MR SEL VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XCR VSS MR VSS VSS sg13_lv_nmos w=1.00u l=1.00u ng=1
* 32 read gates of 0.3 um and the row wire
XPR3 RL RDB VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XNR3 RL RDB VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
XPR4 RDD RDB VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XNR4 RDD RDB VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
* VR sinks the read current of 16 columns at once
XPR5 VR RDD VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=1
XNR5 VR RDD VSS VSS sg13_lv_nmos w=4.00u l=0.13u ng=1

* write source of P2
* the return of VS ends the write of 0, so each stage drives about four times its own gate
XPV1 VSB SEL VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPV2 VSB VSEN VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNV1 VSB VSEN MV VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XNV2 MV SEL VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XCV VSS MV VSS VSS sg13_lv_nmos w=1.00u l=1.00u ng=1
XPV3 VSD VSB VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=1
XNV3 VSD VSB VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=1
* drains QB of 16 cells through P2 and lifts the QB of every cell writing 0 once WL is high
XPV4 VS VSD VDD VDD sg13_lv_pmos w=6.00u l=0.13u ng=1
XNV4 VS VSD VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=1
.ends fag9t_rowdec_row

.subckt fag9t_rowdec_boost KICKEN VWL VDD VSS

* switch control and kick
XPK1 KB KICKEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNK1 KB KICKEN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* switch gate swings to VWL, so the switch stays off with the rail lifted
XPK2 SWG KB VWL VWL sg13_lv_pmos w=0.60u l=0.13u ng=1
XNK2 SWG KB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPK3 KC SWG VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNK3 KC SWG VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPK4 KICK KC VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=1
XNK4 KICK KC VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1

* rail switch, n-well on the rail
* 8 um recharges the rail and the extracted word line (about 18 fF of wire) from D2 to the kick
XPSW VWL SWG VDD VWL sg13_lv_pmos w=8.00u l=0.13u ng=1
* clamp at about VDD + |Vtp| for the fast corners at 1.32 V
* 1 um let the rail spike 86 mV above the word line at the kick at ff, 85 C
XPCL VDD VDD VWL VWL sg13_lv_pmos w=2.00u l=0.13u ng=1
* boost capacitor against the extracted word line, sized for the ceiling: all ones over all
* zeros at ss, -40 C, 1.32 V put 1.552 V on the decoder (4.6 um gave 1.560 V). The cell is sized
* so that this level still writes a 4 sigma lone 1 at 1.08 V
XCB VWL KICK cap_cmim w=4.5u l=4.5u
.ends fag9t_rowdec_boost
