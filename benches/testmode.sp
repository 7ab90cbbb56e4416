* crestwake test-mode bench: monostable, core and ladder, kit cells in the sequencer's place

* A normal frame leaves C1 about 200 mV down, then the tester pulls RST_N low
* with TM high, releases it between CLK edges and toggles TIN from phase 0.
* The hold reset recharges C1, so the first test-mode frame counts from VDD.

* supplies
VVDD vdd 0 pwl(0 0 2u {vdd})
VVSS vss 0 0
IBIAS vdd ibias 50n

* clock, rising at every even microsecond
VCLK clksrc 0 pulse(0 {vdd} 0 0.2n 0.2n 0.9998u 2u)
XCLKBUF clksrc vss vss vdd vdd clk sky130_fd_sc_hd__buf_2

* sequencer stand-in: hold reset at power-up and again from the RST_N pulse
* (31.5 us) to phase 0 (44 us); phase 63 from 170 us to 172 us
VHOLD holdsrc 0 pwl(0 {vdd} 10u {vdd} 10.0002u 0 31.5u 0 31.5002u {vdd} 44u {vdd} 44.0002u 0)
XHOLDBUF holdsrc vss vss vdd vdd reset_hold sky130_fd_sc_hd__buf_1
VLAST lastsrc 0 pwl(0 {vdd} 170u {vdd} 170.0002u 0 172u 0 172.0002u {vdd})
XLASTBUF lastsrc vss vss vdd vdd last_b sky130_fd_sc_hd__buf_1
XSTROBE clk reset_hold vss vss vdd vdd strobe sky130_fd_sc_hd__nor2_1
XREQ clk last_b vss vss vdd vdd reset_req sky130_fd_sc_hd__nor2_1
XLADEN vdd vss vss vdd vdd laden sky130_fd_sc_hd__buf_1

* TIN from the tester through 10 kOhm and a kit input, test-mode mux to the monostable
VTIN tinsrc 0 pwl(
+ 0 0
+ 10.1000u 0
+ 10.1002u {vdd}
+ 12.1000u {vdd}
+ 12.1002u 0
+ 14.1000u 0
+ 14.1002u {vdd}
+ 16.1000u {vdd}
+ 16.1002u 0
+ 18.1000u 0
+ 18.1002u {vdd}
+ 20.1000u {vdd}
+ 20.1002u 0
+ 22.1000u 0
+ 22.1002u {vdd}
+ 24.1000u {vdd}
+ 24.1002u 0
+ 26.1000u 0
+ 26.1002u {vdd}
+ 28.1000u {vdd}
+ 28.1002u 0
+ 44.1000u 0
+ 44.1002u {vdd}
+ 46.1000u {vdd}
+ 46.1002u 0
+ 48.1000u 0
+ 48.1002u {vdd}
+ 50.1000u {vdd}
+ 50.1002u 0
+ 52.1000u 0
+ 52.1002u {vdd}
+ 54.1000u {vdd}
+ 54.1002u 0
+ 56.1000u 0
+ 56.1002u {vdd}
+ 58.1000u {vdd}
+ 58.1002u 0
+ 60.1000u 0
+ 60.1002u {vdd}
+ 62.1000u {vdd}
+ 62.1002u 0
+ 64.1000u 0
+ 64.1002u {vdd}
+ 66.1000u {vdd}
+ 66.1002u 0
+ 68.1000u 0
+ 68.1002u {vdd}
+ 70.1000u {vdd}
+ 70.1002u 0
+ 72.1000u 0
+ 72.1002u {vdd}
+ 74.1000u {vdd}
+ 74.1002u 0
+ 76.1000u 0
+ 76.1002u {vdd}
+ 78.1000u {vdd}
+ 78.1002u 0
+ 80.1000u 0
+ 80.1002u {vdd}
+ 82.1000u {vdd}
+ 82.1002u 0
+ 84.1000u 0
+ 84.1002u {vdd}
+ 86.1000u {vdd}
+ 86.1002u 0
+ 88.1000u 0
+ 88.1002u {vdd}
+ 90.1000u {vdd}
+ 90.1002u 0
+ 92.1000u 0
+ 92.1002u {vdd}
+ 94.1000u {vdd}
+ 94.1002u 0
+ 96.1000u 0
+ 96.1002u {vdd}
+ 98.1000u {vdd}
+ 98.1002u 0
+ 100.1000u 0
+ 100.1002u {vdd}
+ 102.1000u {vdd}
+ 102.1002u 0
+ 104.1000u 0
+ 104.1002u {vdd}
+ 106.1000u {vdd}
+ 106.1002u 0
+ 108.1000u 0
+ 108.1002u {vdd}
+ 110.1000u {vdd}
+ 110.1002u 0
+ 112.1000u 0
+ 112.1002u {vdd}
+ 114.1000u {vdd}
+ 114.1002u 0
+ 116.1000u 0
+ 116.1002u {vdd}
+ 118.1000u {vdd}
+ 118.1002u 0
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
+ 170.1002u 0)
RTIN tinsrc tin_pin 10k
XTINBUF tin_pin vss vss vdd vdd tin sky130_fd_sc_hd__buf_1
XMUX vss tin vdd vss vss vdd vdd edge sky130_fd_sc_hd__mux2_1

XMONO vdd vss edge pulse cw_monostable
XCORE vdd vss ibias pulse laden strobe reset_req reset_hold tap_lo tap_hi ladbot vcap win_lo win_hi reset_n cw_core
XLADDER vdd vss tap_lo tap_hi ladbot cw_ladder

* comparator outputs to the pins, as the sequencer gates them in test mode
XANDLO vdd win_lo vss vss vdd vdd cmp_lo sky130_fd_sc_hd__and2_1
XANDHI vdd win_hi vss vss vdd vdd cmp_hi sky130_fd_sc_hd__and2_1

.save v(vdd) v(tin) v(pulse) v(strobe) v(reset_n) v(cmp_lo) v(cmp_hi) v(vcap) v(tap_lo) v(tap_hi)

* the record starts at 30 us, after the normal frame and before the RST_N pulse

* 1 fC charge tolerance: at the default 10 fC the 40 fC packets came out
* 15% apart from edge to edge. trtol 2 keeps the time step short through the
* window comparators' slow final fall at ff, where one 22 ns step left a
* hold latch in a state that no input could set.
.option chgtol=1e-15 trtol=2 klu bypass=1
.tran 20n 176u 30u

.control
run
let vh = 0.5 * v(vdd)[length(v(vdd)) - 1]
meas tran hold_start when v(reset_n)=$&vh fall=1
meas tran vcap_before find v(vcap) at=$&hold_start
let vcap_before_mv = (2 * vh - vcap_before) * 1000
print vcap_before_mv
meas tran hold_end when v(reset_n)=$&vh rise=1 td=40u
meas tran vcap_start find v(vcap) at=$&hold_end
let vcap_start_mv = (2 * vh - vcap_start) * 1000
print vcap_start_mv
set wr_singlescale
set wr_vecnames
wrdata testmode.txt v(vdd) v(tin) v(pulse) v(strobe) v(reset_n) v(cmp_lo) v(cmp_hi)
.endc

.end
