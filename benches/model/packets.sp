* crestwake model: packets through the real monostable, droop, C1 and the ladder

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

* The supply starts at VDD so that the operating point settles the bias gate;
* a ramp from zero costs about 100 us of simulated settling.
VVDD vdd 0 {vdd}
VVSS vss 0 0
IBIAS vdd ibias 50n

* sequencer stand-in: reset held with the ladder on until 12 us, then a frame
* with no pulse, 30 edges one a clock, and a frame with no pulse at low VCAP
VHOLD holdsrc 0 pwl(0 {vdd} 12u {vdd} 12.0002u 0)
XHOLDBUF holdsrc vss vss vdd vdd reset_hold sky130_fd_sc_hd__buf_1
XSTROBE vss vss vss vdd vdd strobe sky130_fd_sc_hd__buf_1
XREQ vss vss vss vdd vdd reset_req sky130_fd_sc_hd__buf_1
VEDGE edgesrc 0 pwl(0 0 EDGE_POINTS)
XEDGEBUF edgesrc vss vss vdd vdd edge sky130_fd_sc_hd__buf_1

* LADEN high as in test mode, low as in normal mode, in blocks of five edges;
* it switches 1 us after an edge, so that no step spans a change
VLADEN ladensrc 0 pwl(0 {vdd} LADEN_POINTS)
XLADEN ladensrc vss vss vdd vdd laden sky130_fd_sc_hd__buf_1

XMONO vdd vss edge pulse cw_monostable
XCORE vdd vss ibias pulse laden strobe reset_req reset_hold tap_lo tap_hi ladbot vcap win_lo win_hi reset_n cw_core
VLAD ladbot ladder_bot 0
XLADDER vdd vss tap_lo tap_hi ladder_bot cw_ladder
CWP pulse vss 15f

* known charge out of C1 after the last frame, 50 nA for 4 us, to read the
* capacitance that the packets see, wiring included
ICAL vcap 0 pwl(0 0 CAL_START 0 CAL_ON 50n CAL_OFF 50n CAL_END 0)

* C1 unit alone, ramped 1 V in 1 us, to read this corner's MIM unit
VRAMP ramp 0 pwl(0 0 2u 0 3u 1)
XCUNIT ramp vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

.save v(vdd) v(pulse) v(vcap) v(laden) v(tap_lo) v(tap_hi) i(vlad) i(vramp)

* 1 fC charge tolerance, as in the test-mode bench
.option chgtol=1e-15 klu
.tran 100n STOP_TIME

.control
run
set wr_singlescale
set wr_vecnames
wrdata packets.txt v(vdd) v(pulse) v(vcap) v(laden) v(tap_lo) v(tap_hi) i(vlad) i(vramp)
.endc

.end
