* crestwake model: window comparator trip points in the core, VCAP stepped past each tap

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

VVDD vdd 0 {vdd}
VVSS vss 0 0
IBIAS vdd ibias 50n

* test-mode strobes: LADEN high throughout, STROBE in the second half of
* every clock from 13 us. The hold reset until 4 us joins the tails' gate to
* IBIAS for the operating point, as at power-up, and the strobes wait until
* the taps and that gate have settled from its release.
VCLK clksrc 0 pulse(0 {vdd} 0 0.2n 0.2n 0.9998u 2u)
XCLKBUF clksrc vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
VHOLD holdsrc 0 pwl(0 {vdd} 4u {vdd} 4.0002u 0)
XHOLD holdsrc vss vss vdd vdd reset_hold sky130_fd_sc_hd__buf_1
VQUIET quietsrc 0 pwl(0 {vdd} 12.5u {vdd} 12.5002u 0)
XQUIET quietsrc vss vss vdd vdd quiet sky130_fd_sc_hd__buf_1
XSTROBE clk quiet vss vss vdd vdd strobe sky130_fd_sc_hd__nor2_1
XLADEN vdd vss vss vdd vdd laden sky130_fd_sc_hd__buf_1
XREQ vss vss vss vdd vdd reset_req sky130_fd_sc_hd__buf_1
XPULSE vss vss vss vdd vdd pulse sky130_fd_sc_hd__buf_1

* VCAP steps 0.5 mV a clock down past TAP_LO, then past TAP_HI, each step
* landing in the first half of a clock; 100 kOhm into C1 settles it in 1 us
VCAP vcapsrc 0 pwl(0 VCAP_POINTS)
RCAP vcapsrc vcap 100k

XCORE vdd vss ibias pulse laden strobe reset_req reset_hold tap_lo tap_hi ladbot vcap win_lo win_hi reset_n cw_core
XLADDER vdd vss tap_lo tap_hi ladbot cw_ladder

.save v(vdd) v(strobe) v(vcap) v(tap_lo) v(tap_hi) v(win_lo) v(win_hi)

* as in the test-mode bench: 1 fC charge tolerance, and trtol 2 to keep the
* time step short through the comparators' slow final fall
.option chgtol=1e-15 trtol=2 klu bypass=1
.tran 20n STOP_TIME

.control
run
set wr_singlescale
set wr_vecnames
wrdata window.txt v(vdd) v(strobe) v(vcap) v(tap_lo) v(tap_hi) v(win_lo) v(win_hi)
.endc

.end
