sa_offset_planted: offset search on one column with planted sources in series with the amplifier's inputs

.include ../../spice/fag9t_cell.sp
.include ../../spice/fag9t_colio.sp
.include ../../spice/fag9t_sense.sp

* plant shifts the flip to a split of -plant, reach scales the search range, and shape passes
* DOUT straight (0), with its rising edge late by lag (1), with its falling edge late by lag (2),
* or holds it at 0 (3)
.param stored=0
.csparam vhalf={vdd / 2}
.csparam wmax={reach}
.csparam redge=50p
.csparam rlend=0.55n
.csparam tstep=20p
.csparam tstop=3n
.csparam steps=11

Vsupply VDD 0 {vdd}

* column control, write driver held off
Vpch PCHIN 0 PWL(0 0 0.05n 0 0.1n {vdd})
Xpch PCHOFF PCHIN VDD 0 sg13g2_buf_4
xcolumn BL BLB 0 PCHOFF 0 VDD 0 fag9t_colio_column
* PCHOFF wire and the precharge gates of the other 15 columns
Cpchwire PCHOFF 0 12f
XPCHLOAD VDD PCHOFF VDD VDD sg13_lv_pmos w=22.5u l=0.13u ng=1

* selected row: RL and VR through the resistance of their drivers
Vrl RLIN 0 PWL(0 0 1n 0)
Rrl RLIN RL 2k
Crlwire RL 0 5f
* read gates of the other 15 columns
XRLLOAD 0 RL 0 0 sg13_lv_nmos w=9u l=0.13u ng=1
Vvr VRIN 0 PWL(0 {vdd} 0.1n {vdd} 0.15n 0)
Rvr VRIN VR 1k
Cvrwire VR 0 5f

* 16 cells, row 0 selected, the others idle with alternate data
xcell0 BL BLB 0 RL VDD VR VDD 0 fag9t_cell
xcell1 BL BLB 0 0 VDD VDD VDD 0 fag9t_cell
xcell2 BL BLB 0 0 VDD VDD VDD 0 fag9t_cell
xcell3 BL BLB 0 0 VDD VDD VDD 0 fag9t_cell
xcell4 BL BLB 0 0 VDD VDD VDD 0 fag9t_cell
xcell5 BL BLB 0 0 VDD VDD VDD 0 fag9t_cell
xcell6 BL BLB 0 0 VDD VDD VDD 0 fag9t_cell
xcell7 BL BLB 0 0 VDD VDD VDD 0 fag9t_cell
xcell8 BL BLB 0 0 VDD VDD VDD 0 fag9t_cell
xcell9 BL BLB 0 0 VDD VDD VDD 0 fag9t_cell
xcell10 BL BLB 0 0 VDD VDD VDD 0 fag9t_cell
xcell11 BL BLB 0 0 VDD VDD VDD 0 fag9t_cell
xcell12 BL BLB 0 0 VDD VDD VDD 0 fag9t_cell
xcell13 BL BLB 0 0 VDD VDD VDD 0 fag9t_cell
xcell14 BL BLB 0 0 VDD VDD VDD 0 fag9t_cell
xcell15 BL BLB 0 0 VDD VDD VDD 0 fag9t_cell

* bitline wire
Cblwire BL 0 6f
Cblbwire BLB 0 6f

* sense enable from the control's buffer, with its wire and the other 15 amplifiers
Vsae SAEIN 0 PWL(0 0 0.7n 0 0.75n {vdd})
Xsae SAE SAEIN VDD 0 sg13g2_buf_4
Csaewire SAE 0 12f
XSAENLOAD 0 SAE 0 0 sg13_lv_nmos w=45u l=0.13u ng=1
XSAEPLOAD VDD SAE VDD VDD sg13_lv_pmos w=30u l=0.13u ng=1

* planted imbalance, half on each input, so the amplifier sees V(BL) - V(BLB) + plant at the
* same common mode
Vplant BLPIN BL {plant / 2}
Vplant_bar BLBPIN BLB {-plant / 2}
xsa BLPIN BLBPIN SAE SAOUT VDD 0 fag9t_sense

* output load
Xload DBUF SAOUT VDD 0 sg13g2_buf_1
Cwire SAOUT 0 10f

* DOUT as the search sees it, from a copy of SAOUT and a matched line that delays it by lag
Ecopy COPY 0 SAOUT 0 1
Rsend COPY LINEIN 1k
Tlag LINEIN 0 LINEOUT 0 Z0=1k TD={lag}
Rend LINEOUT 0 1k
.param straight={shape == 0 ? 1 : 0}
.param late_rise={shape == 1 ? 1 : 0}
.param late_fall={shape == 2 ? 1 : 0}
Bdout DOUT 0 V = {straight} * v(SAOUT) + {late_rise} * min(v(SAOUT), 2 * v(LINEOUT)) + {late_fall} * max(v(SAOUT), 2 * v(LINEOUT))
Rdout DOUT 0 1meg

* lines precharged, the output latch holding the other value
.ic v(bl)={vdd} v(blb)={vdd}
.ic v(xsa.q)={vdd * (1 - stored)} v(xsa.qb)={vdd * stored}
.ic v(xcell0.q)={vdd * stored} v(xcell0.qb)={vdd * (1 - stored)}
.ic v(xcell1.q)={vdd} v(xcell1.qb)=0
.ic v(xcell2.q)=0 v(xcell2.qb)={vdd}
.ic v(xcell3.q)={vdd} v(xcell3.qb)=0
.ic v(xcell4.q)=0 v(xcell4.qb)={vdd}
.ic v(xcell5.q)={vdd} v(xcell5.qb)=0
.ic v(xcell6.q)=0 v(xcell6.qb)={vdd}
.ic v(xcell7.q)={vdd} v(xcell7.qb)=0
.ic v(xcell8.q)=0 v(xcell8.qb)={vdd}
.ic v(xcell9.q)={vdd} v(xcell9.qb)=0
.ic v(xcell10.q)=0 v(xcell10.qb)={vdd}
.ic v(xcell11.q)={vdd} v(xcell11.qb)=0
.ic v(xcell12.q)=0 v(xcell12.qb)={vdd}
.ic v(xcell13.q)={vdd} v(xcell13.qb)=0
.ic v(xcell14.q)=0 v(xcell14.qb)={vdd}
.ic v(xcell15.q)={vdd} v(xcell15.qb)=0

.include ../../benches/offset_search.inc

.end
