* fag9t_macro: 16 words of 16 bits, the drawn array and the schematic blocks with their
* estimated wire loads

.subckt fag9t_macro CLK EN WE A0 A1 A2 A3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 READY PCH_HOLD VS_HOLD VR_HOLD VDD VSS

xctrl CLK EN WE A0 A1 A2 A3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 READY PCH_HOLD VS_HOLD VR_HOLD D1 D2 D3 D4 D5 D6 D7 D8 START RA0 RA1 RA2 RA3 WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15 RDEN VSEN WLEN KICKEN SAE WEN PCHOFF VDD VSS fag9t_ctrl
xtimer START D1 D2 D3 D4 D5 D6 D7 D8 VDD VSS fag9t_timer
xrowdec RA0 RA1 RA2 RA3 RDEN VSEN WLEN KICKEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RL0 RL1 RL2 RL3 RL4 RL5 RL6 RL7 RL8 RL9 RL10 RL11 RL12 RL13 RL14 RL15 VS0 VS1 VS2 VS3 VS4 VS5 VS6 VS7 VS8 VS9 VS10 VS11 VS12 VS13 VS14 VS15 VR0 VR1 VR2 VR3 VR4 VR5 VR6 VR7 VR8 VR9 VR10 VR11 VR12 VR13 VR14 VR15 VDD VSS fag9t_rowdec
xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RL0 RL1 RL2 RL3 RL4 RL5 RL6 RL7 RL8 RL9 RL10 RL11 RL12 RL13 RL14 RL15 VS0 VS1 VS2 VS3 VS4 VS5 VS6 VS7 VS8 VS9 VS10 VS11 VS12 VS13 VS14 VS15 VR0 VR1 VR2 VR3 VR4 VR5 VR6 VR7 VR8 VR9 VR10 VR11 VR12 VR13 VR14 VR15 VDD VSS fag9t_array
xcolio BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15 PCHOFF WEN VDD VSS fag9t_colio
xsense0 BL0 BLB0 SAE DOUT0 VDD VSS fag9t_sense
xsense1 BL1 BLB1 SAE DOUT1 VDD VSS fag9t_sense
xsense2 BL2 BLB2 SAE DOUT2 VDD VSS fag9t_sense
xsense3 BL3 BLB3 SAE DOUT3 VDD VSS fag9t_sense
xsense4 BL4 BLB4 SAE DOUT4 VDD VSS fag9t_sense
xsense5 BL5 BLB5 SAE DOUT5 VDD VSS fag9t_sense
xsense6 BL6 BLB6 SAE DOUT6 VDD VSS fag9t_sense
xsense7 BL7 BLB7 SAE DOUT7 VDD VSS fag9t_sense
xsense8 BL8 BLB8 SAE DOUT8 VDD VSS fag9t_sense
xsense9 BL9 BLB9 SAE DOUT9 VDD VSS fag9t_sense
xsense10 BL10 BLB10 SAE DOUT10 VDD VSS fag9t_sense
xsense11 BL11 BLB11 SAE DOUT11 VDD VSS fag9t_sense
xsense12 BL12 BLB12 SAE DOUT12 VDD VSS fag9t_sense
xsense13 BL13 BLB13 SAE DOUT13 VDD VSS fag9t_sense
xsense14 BL14 BLB14 SAE DOUT14 VDD VSS fag9t_sense
xsense15 BL15 BLB15 SAE DOUT15 VDD VSS fag9t_sense

* estimated wire loads
.include wires/fag9t_rowdec_wires.sp
.include wires/fag9t_colio_wires.sp
.include wires/fag9t_sense_wires.sp
.include wires/fag9t_ctrl_wires.sp
xwrowdec RA0 RA1 RA2 RA3 RDEN VSEN WLEN VSS fag9t_rowdec_wires
xwcolio PCHOFF WEN WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15 VSS fag9t_colio_wires
xwsense SAE VSS fag9t_sense_wires
xwctrl START D1 D2 D3 D4 D5 D6 D7 D8 VSS fag9t_ctrl_wires
.ends fag9t_macro
