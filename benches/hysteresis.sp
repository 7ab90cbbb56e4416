* crestwake input comparator: trip points on a slow ramp of INP around INN

.include ../spice/cw_input_comparator.spice

.param ramp_mv = 12.5
.param ramp_time = 200u

* supplies, the comparator on its own source for its energy
VVDD vdd 0 {vdd}
VDUT vdd_dut 0 {vdd}
VVSS vss 0 0

* clock, rising at every even microsecond
VCLK clksrc 0 pulse(0 {vdd} 0 0.2n 0.2n 0.9998u 2u)
XCLKBUF clksrc vss vss vdd vdd clk sky130_fd_sc_hd__buf_2

* INP held low for 10 us, ramped up by 2 ramp_mv and back down, through 10 kOhm;
* 0.25 mV a clock
VINP inpsrc 0 pwl(0 {0.9 - ramp_mv * 1m} 10u {0.9 - ramp_mv * 1m}
+ {10u + ramp_time} {0.9 + ramp_mv * 1m} {10u + 2 * ramp_time} {0.9 - ramp_mv * 1m})
RINP inpsrc inp 10k
VINN innsrc 0 0.9
RINN innsrc inn 10k

XDUT vdd_dut vss clk inp inn out cw_input_comparator
COUT out 0 5f

.save v(out) v(inpsrc) v(innsrc) v(vdd_dut) i(VDUT)

* The decision rests on millivolts against a 1.8 V swing, which the default
* reltol of 1e-3 turns into an erratic trip point.
.option reltol=1e-5 vntol=1e-8
.tran 5n {10u + 2 * ramp_time}

.control
run
let half = 0.5 * v(vdd_dut)[0]
meas tran t_up when v(out)=$&half rise=1 td=10u
let after_up = t_up + 1u
meas tran t_down when v(out)=$&half fall=1 td=$&after_up
let edge_up = floor(t_up / 2u) * 2u
let edge_down = floor(t_down / 2u) * 2u
meas tran inp_up find v(inpsrc) at=$&edge_up
meas tran inp_down find v(inpsrc) at=$&edge_down
meas tran inn_level find v(innsrc) at=$&edge_up
let hyst_up_mv = (inp_up - inn_level) * 1000
let hyst_down_mv = (inp_down - inn_level) * 1000
let offset_mv = (hyst_up_mv + hyst_down_mv) / 2
let hysteresis_mv = (hyst_up_mv - hyst_down_mv) / 2
print hyst_up_mv hyst_down_mv offset_mv hysteresis_mv

* energy a clock from the comparator's own supply, over 20 clocks of the ramp
meas tran charge integ i(VDUT) from=20u to=60u
let energy_pj = -charge * half * 2 / 20 * 1e12
print energy_pj
.endc

.end
