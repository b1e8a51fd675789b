* fag9t_timer_flat: delay and reset at one corner and temperature
* corner.inc holds the kit's libraries, the temperature and vdd; netlist.inc holds the stage
.include corner.inc
.include netlist.inc

vdd vdd 0 {vdd}

* IN from a kit buffer with 100 ps edges: two full pulses and one shorter than the delay
v_start start 0 pwl(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0 11n 0 11.1n {vdd} 16n {vdd} 16.1n 0
+ 21n 0 21.1n {vdd} 22n {vdd} 22.1n 0)
xdrive in start vdd 0 sg13g2_buf_1

xdut in out vdd 0 fag9t_timer_flat

* load: wire, an inverter, a timer stage and an AND4 input
c_wire out 0 3f
xload_inv load_inv out vdd 0 sg13g2_inv_1
* START held high, as during an access
xload_stage out load_stage vdd vdd 0 fag9t_timer_stage
xload_and load_and out vdd vdd vdd vdd 0 sg13g2_and4_2

.options reltol=1e-4
.tran 2p 25n

.control
run
let level = v(vdd)[0]
let half = 0.5 * level
let low = 0.1 * level
let high = 0.9 * level

* delays
meas tran t_rise trig v(in) val=$&half rise=1 targ v(out) val=$&half rise=1
meas tran t_rise_again trig v(in) val=$&half rise=2 targ v(out) val=$&half rise=2
meas tran t_reset trig v(in) val=$&half fall=1 targ v(out) val=$&half fall=1
meas tran t_drive trig v(in) val=$&half rise=1 targ v(xdut.drv) val=$&half rise=1
meas tran t_ramp trig v(xdut.drv) val=$&half rise=1 targ v(xdut.rc) val=$&half rise=1

* edges of OUT
meas tran out_rise trig v(out) val=$&low rise=1 targ v(out) val=$&high rise=1
meas tran out_fall trig v(out) val=$&high fall=1 targ v(out) val=$&low fall=1

* OUT stays low until 150 ps before its edge and high from 150 ps after it until IN falls,
* and stays low through the short pulse
meas tran in_up when v(in)=$&half rise=1
meas tran in_down when v(in)=$&half fall=1
meas tran out_up when v(out)=$&half rise=1
let quiet_end = out_up - 150p
let held_start = out_up + 150p
meas tran out_before max v(out) from=$&in_up to=$&quiet_end
meas tran out_held min v(out) from=$&held_start to=$&in_down
meas tran short_peak max v(out) from=21n to=25n

let t_rise_ns = t_rise * 1e9
let t_rise_again_ns = t_rise_again * 1e9
let t_reset_ns = t_reset * 1e9
let t_drive_ns = t_drive * 1e9
let t_ramp_ns = t_ramp * 1e9
let out_rise_ns = out_rise * 1e9
let out_fall_ns = out_fall * 1e9
let supply_v = level
let out_before_v = out_before
let out_held_v = out_held
let short_peak_v = short_peak
print t_rise_ns t_rise_again_ns t_reset_ns t_drive_ns t_ramp_ns out_rise_ns out_fall_ns
print supply_v out_before_v out_held_v short_peak_v
.endc
.end
