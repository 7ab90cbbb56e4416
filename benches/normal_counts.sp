* crestwake normal-mode count bench: monostable, core and ladder, kit cells in the sequencer's place

* The same part counts twice. First in test-mode timing: LADEN high, a strobe
* in the second half of every clock and one edge 100 ns after every rising
* edge, as the tester plays it. Then, after a hold reset, in whole normal-mode
* frames of 64 clocks with a rising number of edges: the edges are spread
* evenly over phases 0 to 62, as a steady tone gives them, LADEN is high from
* phase 63 through the first half of the next phase 0, and STROBE and
* RESET_REQ are high in the second half of phase 63, so that the comparators
* decide, C1 is reset and the next frame starts from VDD. The normal-mode
* count is the fewest edges of a frame whose strobe shows the comparator
* tripped. The frames cover 15 to 21 edges for the lower edge and 29 to 38
* for the upper, around the counts that the corners give; a count outside
* them prints as undecided (99).
* No clock runs here: every control is a kit buffer driven from a source.

* supplies
VVDD vdd 0 pwl(0 0 2u {vdd})
VVSS vss 0 0
IBIAS vdd ibias 50n

* hold reset while the bias settles, and again between the two counts
VHOLD holdsrc 0 pwl(0 {vdd} 40u {vdd} 40.0002u 0 128u 0 128.0002u {vdd} 131u {vdd} 131.0002u 0)
XHOLDBUF holdsrc vss vss vdd vdd reset_hold sky130_fd_sc_hd__buf_1

* test-mode count, 40 us to 128 us: LADEN high, 44 strobes, 44 edges
VTESTLADEN testladen 0 pwl(0 0 40u 0 40.0002u {vdd} 128.5u {vdd} 128.5002u 0)
VTESTSTROBE teststrobe 0 pulse(0 {vdd} 41u 0.2n 0.2n 0.9996u 2u 44)

* normal frames from 132 us, 128 us each: LADEN from phase 63 to the middle
* of the next phase 0, STROBE and RESET_REQ in the second half of phase 63
* The first frame starts after the hold with LADEN low; every later one, as
* in the macro, with LADEN still high for its first edge.
VNORMLADEN normladen 0 pulse(0 {vdd} 258u 0.2n 0.2n 2.9996u 128u 17)
VNORMSTROBE normstrobe 0 pulse(0 {vdd} 259u 0.2n 0.2n 0.9996u 128u 17)
XLADEN testladen normladen vss vss vdd vdd laden sky130_fd_sc_hd__or2_1
XSTROBE teststrobe normstrobe vss vss vdd vdd strobe sky130_fd_sc_hd__or2_1
XREQ normstrobe vss vss vdd vdd reset_req sky130_fd_sc_hd__buf_1

* ticks, one source a frame in series, each a burst of exactly N ticks
* (the eighth PULSE argument); one edge a tick from a toggling flop
* frame j starts at 132 us + 128 us (j - 1), its first edge 100 ns later
* and the rest every 128 us / N
VTICK0 tick0 0 pulse(0 {vdd} 40.1u 0.2n 0.2n 0.5u 2u 44)
VTICK1 tick1 tick0 pulse(0 {vdd} 132.1u 0.2n 0.2n 0.5u {128e-6/15} 15)
VTICK2 tick2 tick1 pulse(0 {vdd} 260.1u 0.2n 0.2n 0.5u {128e-6/16} 16)
VTICK3 tick3 tick2 pulse(0 {vdd} 388.1u 0.2n 0.2n 0.5u {128e-6/17} 17)
VTICK4 tick4 tick3 pulse(0 {vdd} 516.1u 0.2n 0.2n 0.5u {128e-6/18} 18)
VTICK5 tick5 tick4 pulse(0 {vdd} 644.1u 0.2n 0.2n 0.5u {128e-6/19} 19)
VTICK6 tick6 tick5 pulse(0 {vdd} 772.1u 0.2n 0.2n 0.5u {128e-6/20} 20)
VTICK7 tick7 tick6 pulse(0 {vdd} 900.1u 0.2n 0.2n 0.5u {128e-6/21} 21)
VTICK8 tick8 tick7 pulse(0 {vdd} 1028.1u 0.2n 0.2n 0.5u {128e-6/29} 29)
VTICK9 tick9 tick8 pulse(0 {vdd} 1156.1u 0.2n 0.2n 0.5u {128e-6/30} 30)
VTICK10 tick10 tick9 pulse(0 {vdd} 1284.1u 0.2n 0.2n 0.5u {128e-6/31} 31)
VTICK11 tick11 tick10 pulse(0 {vdd} 1412.1u 0.2n 0.2n 0.5u {128e-6/32} 32)
VTICK12 tick12 tick11 pulse(0 {vdd} 1540.1u 0.2n 0.2n 0.5u {128e-6/33} 33)
VTICK13 tick13 tick12 pulse(0 {vdd} 1668.1u 0.2n 0.2n 0.5u {128e-6/34} 34)
VTICK14 tick14 tick13 pulse(0 {vdd} 1796.1u 0.2n 0.2n 0.5u {128e-6/35} 35)
VTICK15 tick15 tick14 pulse(0 {vdd} 1924.1u 0.2n 0.2n 0.5u {128e-6/36} 36)
VTICK16 tick16 tick15 pulse(0 {vdd} 2052.1u 0.2n 0.2n 0.5u {128e-6/37} 37)
VTICK17 ticksrc tick16 pulse(0 {vdd} 2180.1u 0.2n 0.2n 0.5u {128e-6/38} 38)
XTICKBUF ticksrc vss vss vdd vdd tick sky130_fd_sc_hd__buf_1
XTOGGLE tick edge_b vss vss vdd vdd edge edge_b sky130_fd_sc_hd__dfxbp_1

XMONO vdd vss edge pulse cw_monostable
CWP pulse vss 15f
XCORE vdd vss ibias pulse laden strobe reset_req reset_hold tap_lo tap_hi ladbot vcap win_lo win_hi reset_n cw_core
XLADDER vdd vss tap_lo tap_hi ladbot cw_ladder

* comparator outputs into one kit input each, as in the sequencer
XLOADLO win_lo vss vss vdd vdd lo_buf sky130_fd_sc_hd__buf_1
XLOADHI win_hi vss vss vdd vdd hi_buf sky130_fd_sc_hd__buf_1

.save v(vdd) v(win_lo) v(win_hi) v(vcap) v(tap_lo) v(tap_hi)

* charge and truncation tolerances as in the test-mode bench; no clock runs,
* so a 250 ns longest step costs little where nothing switches
.option chgtol=1e-15 trtol=2 klu bypass=1
.tran 20n 2318u 30u 250n

.control
run
let vh = 0.5 * v(vdd)[length(v(vdd)) - 1]

* test mode: the strobe after edge k ends at 42 us + 2 us (k - 1)
let count_lower_test = 0
let count_upper_test = 0
let cross_lower_test = 0
let cross_upper_test = 0
let previous_lo = 0
let previous_hi = 0
let k = 1
while k le 44
  let read_test = 41.9e-6 + 2e-6 * (k - 1)
  meas tran lo_test find v(win_lo) at=$&read_test
  meas tran hi_test find v(win_hi) at=$&read_test
  if (count_lower_test eq 0) and (lo_test gt vh)
    let count_lower_test = k
  end
  if (count_upper_test eq 0) and (hi_test gt vh)
    let count_upper_test = k
  end
  let before = read_test - 0.95e-6
  meas tran vcap_test find v(vcap) at=$&before
  meas tran lo_tap_test find v(tap_lo) at=$&before
  meas tran hi_tap_test find v(tap_hi) at=$&before
  let margin_lo = vcap_test - lo_tap_test
  let margin_hi = vcap_test - hi_tap_test
  if (k gt 1) and (margin_lo le 0) and (previous_lo gt 0) and (cross_lower_test eq 0)
    let cross_lower_test = k - margin_lo / (margin_lo - previous_lo)
  end
  if (k gt 1) and (margin_hi le 0) and (previous_hi gt 0) and (cross_upper_test eq 0)
    let cross_upper_test = k - margin_hi / (margin_hi - previous_hi)
  end
  let previous_lo = margin_lo
  let previous_hi = margin_hi
  let k = k + 1
end
print cross_lower_test cross_upper_test

* normal frames: frame j, from 0, strobes from 259 us + 128 us j; a count
* is decided only by a frame of its own group that trips after one of the
* same group that does not
compose edges values 15 16 17 18 19 20 21 29 30 31 32 33 34 35 36 37 38
let count_lower_normal = 0
let count_upper_normal = 0
let lower_first = 0
let upper_first = 0
let trips_lower = 0
let trips_upper = 0
let cross_lower_normal = 0
let cross_upper_normal = 0
let previous_lo = 0
let previous_hi = 0
let j = 0
while j lt 17
  let read_normal = 259.9e-6 + 128e-6 * j
  meas tran lo_normal find v(win_lo) at=$&read_normal
  meas tran hi_normal find v(win_hi) at=$&read_normal
  if (j lt 7) and (count_lower_normal eq 0) and (lo_normal gt vh)
    let count_lower_normal = edges[j]
    if j eq 0
      let lower_first = 1
    end
  end
  if (j ge 7) and (count_upper_normal eq 0) and (hi_normal gt vh)
    let count_upper_normal = edges[j]
    if j eq 7
      let upper_first = 1
    end
  end
  let trips_lower = trips_lower + (lo_normal gt vh)
  let trips_upper = trips_upper + (hi_normal gt vh)

  * C1 against each tap 50 ns before the strobe; where the margin changes
  * sign between two frames of a group, the edge count at which C1 crosses
  * the tap, by linear interpolation
  let before = read_normal - 0.95e-6
  meas tran vcap_frame find v(vcap) at=$&before
  meas tran lo_frame find v(tap_lo) at=$&before
  meas tran hi_frame find v(tap_hi) at=$&before
  let margin_lo = vcap_frame - lo_frame
  let margin_hi = vcap_frame - hi_frame
  if (j gt 0) and (j ne 7) and (margin_lo le 0) and (previous_lo gt 0) and (cross_lower_normal eq 0)
    let cross_lower_normal = edges[j] - margin_lo / (margin_lo - previous_lo)
  end
  if (j gt 0) and (j ne 7) and (margin_hi le 0) and (previous_hi gt 0) and (cross_upper_normal eq 0)
    let cross_upper_normal = edges[j] - margin_hi / (margin_hi - previous_hi)
  end
  let previous_lo = margin_lo
  let previous_hi = margin_hi
  let j = j + 1
end
print trips_lower trips_upper
print cross_lower_normal cross_upper_normal

* a count that never tripped, or tripped already in the first frame of its
* group, is undecided and makes its difference fail the rows
let count_lower_difference = count_lower_normal - count_lower_test
let count_upper_difference = count_upper_normal - count_upper_test
if (count_lower_normal eq 0) or (lower_first gt 0) or (count_lower_test eq 0)
  let count_lower_difference = 99
end
if (count_upper_normal eq 0) or (upper_first gt 0) or (count_upper_test eq 0)
  let count_upper_difference = 99
end
print count_lower_normal count_upper_normal count_lower_test count_upper_test
print count_lower_difference count_upper_difference
.endc

.end
