* crestwake linearity bench: 40 packets through the real monostable, ladder attached

.include ../spice/cw_core.spice
.include ../spice/cw_ladder.spice
.include ../spice/cw_monostable.spice

* supplies
VVDD vdd 0 pwl(0 0 2u {vdd})
VVSS vss 0 0
IBIAS vdd ibias 50n

* sequencer stand-in: hold reset with the ladder on while the bias settles,
* then one edge every 2 us
VHOLD holdsrc 0 pwl(0 {vdd} 118u {vdd} 118.0002u 0)
XHOLDBUF holdsrc vss vss vdd vdd reset_hold sky130_fd_sc_hd__buf_1
XLADEN holdsrc vss vss vdd vdd laden sky130_fd_sc_hd__buf_1
XSTROBE vss vss vss vdd vdd strobe sky130_fd_sc_hd__buf_1
XREQ vss vss vss vdd vdd reset_req sky130_fd_sc_hd__buf_1
VEDGE edgesrc 0 pwl(
+ 0 0
+ 120.1000u 0
+ 120.1002u {vdd}
+ 122.1000u {vdd}
+ 122.1002u 0
+ 124.1000u 0
+ 124.1002u {vdd}
+ 126.1000u {vdd}
+ 126.1002u 0
+ 128.1000u 0
+ 128.1002u {vdd}
+ 130.1000u {vdd}
+ 130.1002u 0
+ 132.1000u 0
+ 132.1002u {vdd}
+ 134.1000u {vdd}
+ 134.1002u 0
+ 136.1000u 0
+ 136.1002u {vdd}
+ 138.1000u {vdd}
+ 138.1002u 0
+ 140.1000u 0
+ 140.1002u {vdd}
+ 142.1000u {vdd}
+ 142.1002u 0
+ 144.1000u 0
+ 144.1002u {vdd}
+ 146.1000u {vdd}
+ 146.1002u 0
+ 148.1000u 0
+ 148.1002u {vdd}
+ 150.1000u {vdd}
+ 150.1002u 0
+ 152.1000u 0
+ 152.1002u {vdd}
+ 154.1000u {vdd}
+ 154.1002u 0
+ 156.1000u 0
+ 156.1002u {vdd}
+ 158.1000u {vdd}
+ 158.1002u 0
+ 160.1000u 0
+ 160.1002u {vdd}
+ 162.1000u {vdd}
+ 162.1002u 0
+ 164.1000u 0
+ 164.1002u {vdd}
+ 166.1000u {vdd}
+ 166.1002u 0
+ 168.1000u 0
+ 168.1002u {vdd}
+ 170.1000u {vdd}
+ 170.1002u 0
+ 172.1000u 0
+ 172.1002u {vdd}
+ 174.1000u {vdd}
+ 174.1002u 0
+ 176.1000u 0
+ 176.1002u {vdd}
+ 178.1000u {vdd}
+ 178.1002u 0
+ 180.1000u 0
+ 180.1002u {vdd}
+ 182.1000u {vdd}
+ 182.1002u 0
+ 184.1000u 0
+ 184.1002u {vdd}
+ 186.1000u {vdd}
+ 186.1002u 0
+ 188.1000u 0
+ 188.1002u {vdd}
+ 190.1000u {vdd}
+ 190.1002u 0
+ 192.1000u 0
+ 192.1002u {vdd}
+ 194.1000u {vdd}
+ 194.1002u 0
+ 196.1000u 0
+ 196.1002u {vdd}
+ 198.1000u {vdd}
+ 198.1002u 0)
XEDGEBUF edgesrc vss vss vdd vdd edge sky130_fd_sc_hd__buf_1

XMONO vdd vss edge pulse cw_monostable
XCORE vdd vss ibias pulse laden strobe reset_req reset_hold tap_lo tap_hi ladbot vcap win_lo win_hi reset_n cw_core
VLAD ladbot ladder_bot 0
XLADDER vdd vss tap_lo tap_hi ladder_bot cw_ladder
CWP pulse vss 15f

* C1 unit alone, ramped 1 V in 1 us, to read the capacitance at this corner
VRAMP ramp 0 pwl(0 0 10u 0 11u 1)
XCUNIT ramp vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

.save v(vdd) v(ibias) v(pulse) v(vcap) v(reset_n) i(vlad) i(vramp)


* 1 fC charge tolerance: at the default 10 fC the 40 fC packets came out
* 15% apart from edge to edge
.option chgtol=1e-15 klu
.tran 2n 202u

.control
run
let vh = 0.5 * v(vdd)[length(v(vdd)) - 1]

* C1 and the ladder copy of I0
meas tran c_unit avg i(vramp) from=10.2u to=10.8u
let c1_pf = -c_unit * 1e7
meas tran release when v(reset_n)=$&vh rise=1 td=50u
let before = release - 0.5e-6
meas tran i_ladder find i(vlad) at=$&before
let i0_ua = abs(i_ladder) * 1e6

* pulses 1, 2, 3, 39 and 40
meas tran rise1 when v(pulse)=$&vh rise=1 td=$&release
meas tran fall1 when v(pulse)=$&vh fall=1 td=$&release
meas tran rise2 when v(pulse)=$&vh rise=2 td=$&release
meas tran fall2 when v(pulse)=$&vh fall=2 td=$&release
meas tran rise3 when v(pulse)=$&vh rise=3 td=$&release
meas tran rise39 when v(pulse)=$&vh rise=39 td=$&release
meas tran fall39 when v(pulse)=$&vh fall=39 td=$&release
meas tran rise40 when v(pulse)=$&vh rise=40 td=$&release
meas tran fall40 when v(pulse)=$&vh fall=40 td=$&release

* VCAP 50 ns before each pulse, and where a 41st would have started
let t1 = rise1 - 50e-9
let t2 = rise2 - 50e-9
let t3 = rise3 - 50e-9
let t39 = rise39 - 50e-9
let t40 = rise40 - 50e-9
let t41 = rise40 + (rise40 - rise39) - 50e-9
meas tran v1 find v(vcap) at=$&t1
meas tran v2 find v(vcap) at=$&t2
meas tran v3 find v(vcap) at=$&t3
meas tran v39 find v(vcap) at=$&t39
meas tran v40 find v(vcap) at=$&t40
meas tran v41 find v(vcap) at=$&t41

let step_first_mv = (v1 - v2) * 1000
let step_last_mv = (v40 - v41) * 1000
let step_change_pct = abs(step_last_mv - step_first_mv) / step_first_mv * 100
let width_first_ns = (fall1 - rise1) * 1e9
let width_last_ns = (fall40 - rise40) * 1e9

* Pulse 1 follows a rising edge and pulse 40 a falling one, so the change
* above carries the monostable's rise and fall asymmetry. Odd pulses against
* odd and even against even leave it out.
let step_second_mv = (v2 - v3) * 1000
let step_39_mv = (v39 - v40) * 1000
let step_change_odd_pct = abs(step_39_mv - step_first_mv) / step_first_mv * 100
let step_change_even_pct = abs(step_last_mv - step_second_mv) / step_second_mv * 100
let width_second_ns = (fall2 - rise2) * 1e9
let width_39_ns = (fall39 - rise39) * 1e9

* excess charge: the measured packet less the ladder copy of I0 over the pulse width
let qx_fc = (c1_pf * step_first_mv - i0_ua * width_first_ns)
let qx_last_fc = (c1_pf * step_last_mv - i0_ua * width_last_ns)

* bias kick, largest excursion of the mirror gate over the first pulse
let t1end = rise1 + 1e-6
meas tran bias_before find v(ibias) at=$&t1
meas tran bias_max max v(ibias) from=$&t1 to=$&t1end
meas tran bias_min min v(ibias) from=$&t1 to=$&t1end
let bias_kick_mv = max(abs(bias_max - bias_before), abs(bias_before - bias_min)) * 1000

print step_change_pct step_first_mv step_last_mv qx_fc qx_last_fc width_first_ns width_last_ns i0_ua c1_pf bias_kick_mv
print step_change_odd_pct step_change_even_pct step_second_mv step_39_mv width_second_ns width_39_ns
.endc

.end
