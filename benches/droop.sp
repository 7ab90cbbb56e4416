* crestwake droop bench: C1 over a frame without pulses, from VDD and from a low VCAP

.include ../spice/cw_core.spice
.include ../spice/cw_ladder.spice
.include ../spice/cw_monostable.spice

* supplies, the core on its own strap to read its current
VVDD vdd 0 pwl(0 0 2u {vdd})
VVSS vss 0 0
VCORE vdd vdd_core 0
IBIAS vdd ibias 50n

* sequencer stand-in: reset held with the ladder on while the bias settles,
* a frame from VDD, 35 packets, a frame from the low VCAP, then a reset
VHOLD holdsrc 0 pwl(0 {vdd} 60u {vdd} 60.0002u 0 390u 0 390.0002u {vdd})
XHOLDBUF holdsrc vss vss vdd vdd reset_hold sky130_fd_sc_hd__buf_1
XLADEN holdsrc vss vss vdd vdd laden sky130_fd_sc_hd__buf_1
XSTROBE vss vss vss vdd vdd strobe sky130_fd_sc_hd__buf_1
XREQ vss vss vss vdd vdd reset_req sky130_fd_sc_hd__buf_1
VEDGE edgesrc 0 pwl(
+ 0 0
+ 190.1000u 0
+ 190.1002u {vdd}
+ 192.1000u {vdd}
+ 192.1002u 0
+ 194.1000u 0
+ 194.1002u {vdd}
+ 196.1000u {vdd}
+ 196.1002u 0
+ 198.1000u 0
+ 198.1002u {vdd}
+ 200.1000u {vdd}
+ 200.1002u 0
+ 202.1000u 0
+ 202.1002u {vdd}
+ 204.1000u {vdd}
+ 204.1002u 0
+ 206.1000u 0
+ 206.1002u {vdd}
+ 208.1000u {vdd}
+ 208.1002u 0
+ 210.1000u 0
+ 210.1002u {vdd}
+ 212.1000u {vdd}
+ 212.1002u 0
+ 214.1000u 0
+ 214.1002u {vdd}
+ 216.1000u {vdd}
+ 216.1002u 0
+ 218.1000u 0
+ 218.1002u {vdd}
+ 220.1000u {vdd}
+ 220.1002u 0
+ 222.1000u 0
+ 222.1002u {vdd}
+ 224.1000u {vdd}
+ 224.1002u 0
+ 226.1000u 0
+ 226.1002u {vdd}
+ 228.1000u {vdd}
+ 228.1002u 0
+ 230.1000u 0
+ 230.1002u {vdd}
+ 232.1000u {vdd}
+ 232.1002u 0
+ 234.1000u 0
+ 234.1002u {vdd}
+ 236.1000u {vdd}
+ 236.1002u 0
+ 238.1000u 0
+ 238.1002u {vdd}
+ 240.1000u {vdd}
+ 240.1002u 0
+ 242.1000u 0
+ 242.1002u {vdd}
+ 244.1000u {vdd}
+ 244.1002u 0
+ 246.1000u 0
+ 246.1002u {vdd}
+ 248.1000u {vdd}
+ 248.1002u 0
+ 250.1000u 0
+ 250.1002u {vdd}
+ 252.1000u {vdd}
+ 252.1002u 0
+ 254.1000u 0
+ 254.1002u {vdd}
+ 256.1000u {vdd}
+ 256.1002u 0
+ 258.1000u 0
+ 258.1002u {vdd})
XEDGEBUF edgesrc vss vss vdd vdd edge sky130_fd_sc_hd__buf_1

XMONO vdd vss edge pulse cw_monostable
XCORE vdd_core vss ibias pulse laden strobe reset_req reset_hold tap_lo tap_hi ladbot vcap win_lo win_hi reset_n cw_core
XLADDER vdd vss tap_lo tap_hi ladbot cw_ladder
CWP pulse vss 15f

.save v(vdd) v(pulse) v(vcap) v(reset_n) i(vcore)

.tran 10n 396u

.control
run
let vh = 0.5 * v(vdd)[length(v(vdd)) - 1]

* frame from VDD, from the release of the reset
meas tran release when v(reset_n)=$&vh rise=1 td=20u
let a_start = release + 0.5e-6
let a_end = release + 128e-6
meas tran va_start find v(vcap) at=$&a_start
meas tran va_end find v(vcap) at=$&a_end
let droop_vdd_mv = (va_start - va_end) * 1000

* idle current of the core over the same frame
meas tran i_core avg i(vcore) from=$&a_start to=$&a_end
let core_idle_na = i_core * 1e9

* frame from the low VCAP, from the end of the 35th packet
meas tran last_fall when v(pulse)=$&vh fall=35 td=$&release
let b_start = last_fall + 0.5e-6
let b_end = last_fall + 128e-6
meas tran vb_start find v(vcap) at=$&b_start
meas tran vb_end find v(vcap) at=$&b_end
let droop_low_mv = (vb_start - vb_end) * 1000
let vcap_low_v = vb_start
let droop_mv = max(abs(droop_vdd_mv), abs(droop_low_mv))

* recharge of C1 by the reset PMOS, to within 1 mV of VDD
meas tran reset_fall when v(reset_n)=$&vh fall=1 td=$&b_end
let vfull = 2 * vh - 1e-3
meas tran recharged when v(vcap)=$&vfull rise=1 td=$&reset_fall
let reset_recharge_ns = (recharged - reset_fall) * 1e9

print droop_mv droop_vdd_mv droop_low_mv vcap_low_v reset_recharge_ns core_idle_na
.endc

.end
