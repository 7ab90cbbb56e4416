* crestwake normal-mode count bench: monostable, core and ladder, kit cells in the sequencer's place

* The same part counts twice. First in test-mode timing (LADEN high, a strobe
* every clock, one pulse a clock), then, after a hold reset, in normal-mode
* timing: LADEN falls at the rising edge before each pulse, so the array's
* drain collapses as it does between the pulses of a frame, and rises again a
* clock later, 1 us before the strobe. Each strobe reads C1 after one more
* pulse, as the last strobe of a frame with that many pulses would. Note that
* C1 sees the comparators' tails turn on and off once for every pulse here,
* against once a frame in the macro. How much of the charge that they take
* from C1 as LADEN rises comes back as it falls has not been measured.

* supplies
VVDD vdd 0 pwl(0 0 2u {vdd})
VVSS vss 0 0
IBIAS vdd ibias 50n

* clock, rising at every even microsecond
VCLK clksrc 0 pulse(0 {vdd} 0 0.2n 0.2n 0.9998u 2u)
XCLKBUF clksrc vss vss vdd vdd clk sky130_fd_sc_hd__buf_2

* hold reset while the bias settles, and again between the two counts
VHOLD holdsrc 0 pwl(0 {vdd} 40u {vdd} 40.0002u 0 128u 0 128.0002u {vdd} 132u {vdd} 132.0002u 0)
XHOLDBUF holdsrc vss vss vdd vdd reset_hold sky130_fd_sc_hd__buf_1
XREQ vss vss vss vdd vdd reset_req sky130_fd_sc_hd__buf_1

* LADEN and the strobe gate: always in the test-mode count, every second
* clock in the normal-mode count
VTESTWIN testsrc 0 pwl(0 0 40u 0 40.0002u {vdd} 127u {vdd} 127.0002u 0)
VNORMWIN normsrc 0 pulse(0 {vdd} 134u 0.2n 0.2n 1.9998u 4u)
XLADEN testsrc normsrc vss vss vdd vdd laden sky130_fd_sc_hd__or2_1
XSTROBE clk laden vss vss vdd vdd strobe sky130_fd_sc_hd__nor2b_1

* edges 100 ns after the rising clock edge, from a toggling flop
VTICKT ticktsrc 0 pulse(0 {vdd} 40.1u 0.2n 0.2n 0.5u 2u)
VTICKN ticknsrc 0 pulse(0 {vdd} 132.1u 0.2n 0.2n 0.5u 4u)
XTICKT ticktsrc testsrc vss vss vdd vdd tick_test sky130_fd_sc_hd__and2_1
XTICK tick_test ticknsrc vss vss vdd vdd tick sky130_fd_sc_hd__or2_1
XTOGGLE tick edge_b vss vss vdd vdd edge edge_b sky130_fd_sc_hd__dfxbp_1

XMONO vdd vss edge pulse cw_monostable
CWP pulse vss 15f
XCORE vdd vss ibias pulse laden strobe reset_req reset_hold tap_lo tap_hi ladbot vcap win_lo win_hi reset_n cw_core
XLADDER vdd vss tap_lo tap_hi ladbot cw_ladder

* comparator outputs into one kit input each, as in the sequencer
XLOADLO win_lo vss vss vdd vdd lo_buf sky130_fd_sc_hd__buf_1
XLOADHI win_hi vss vss vdd vdd hi_buf sky130_fd_sc_hd__buf_1

.save v(vdd) v(pulse) v(strobe) v(laden) v(win_lo) v(win_hi) v(vcap)

* charge and truncation tolerances as in the test-mode bench
.option chgtol=1e-15 trtol=2
.tran 20n 308.5u 30u

.control
run
let vh = 0.5 * v(vdd)[length(v(vdd)) - 1]

* the strobe after pulse k ends at 42 us + 2 us (k - 1) in the test-mode
* count and at 136 us + 4 us (k - 1) in the normal-mode count
let count_lower_test = 0
let count_upper_test = 0
let count_lower_normal = 0
let count_upper_normal = 0
let k = 1
while k le 44
  let read_test = 41.9e-6 + 2e-6 * (k - 1)
  let read_normal = 135.9e-6 + 4e-6 * (k - 1)
  meas tran lo_test find v(win_lo) at=$&read_test
  meas tran hi_test find v(win_hi) at=$&read_test
  meas tran lo_normal find v(win_lo) at=$&read_normal
  meas tran hi_normal find v(win_hi) at=$&read_normal
  if (count_lower_test eq 0) and (lo_test gt vh)
    let count_lower_test = k
  end
  if (count_upper_test eq 0) and (hi_test gt vh)
    let count_upper_test = k
  end
  if (count_lower_normal eq 0) and (lo_normal gt vh)
    let count_lower_normal = k
  end
  if (count_upper_normal eq 0) and (hi_normal gt vh)
    let count_upper_normal = k
  end
  let k = k + 1
end

* a count that never tripped makes its difference fail the rows
let count_lower_difference = count_lower_normal - count_lower_test
let count_upper_difference = count_upper_normal - count_upper_test
if (count_lower_normal eq 0) or (count_lower_test eq 0)
  let count_lower_difference = 99
end
if (count_upper_normal eq 0) or (count_upper_test eq 0)
  let count_upper_difference = 99
end
print count_lower_normal count_upper_normal count_lower_test count_upper_test
print count_lower_difference count_upper_difference
.endc

.end
