* crestwake wake bench: whole macro from power-up, two frames and the WAKE load after them

.include ../spice/crestwake.spice

.param fin=100e3
.param amp=50e-3
* tone phase at the rising CLK edges: 18 degrees puts two samples of a
* 200 kHz half-cycle at 18 and 162 degrees, the worst case for the slicer
.param phase=18
* a tone that starts inside a frame, and TM raised with TIN toggling once a
* clock; the defaults lie beyond the run
.param start=0
.param tm_at=1
.param tin_start=1

* supplies, ramped from zero
VVDD vdd 0 pwl(0 0 2u {vdd})
VVSS vss 0 0
VCLKSUP vclksup 0 pwl(0 0 2u {vdd})

* reference current from the bench
IBIAS vdd ibias 50n

* clock, 500 kHz through a kit buffer, rising at every even microsecond
VCLK clksrc 0 pulse(0 {vdd} 0 0.2n 0.2n 0.9998u 2u)
XCLKBUF clksrc vss vss vclksup vclksup clk sky130_fd_sc_hd__buf_2

* reset released midway between CLK edges
VRST rstsrc 0 pwl(0 0 20.5u 0 20.5002u {vdd})
XRSTBUF rstsrc vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_1

* tone and reference, each through 10 kOhm
VIN insrc 0 sin(0.9 {amp} {fin} {start} 0 {phase})
RIN insrc in 10k
VREFSRC refsrc 0 0.9
RREF refsrc vref 10k

* test pins through 10 kOhm, low unless a case raises them
VTM tmsrc 0 pwl(0 0 {tm_at} 0 {tm_at + 0.2n} {vdd})
RTM tmsrc tm 10k
VTIN tinsrc 0 pulse(0 {vdd} {tin_start} 0.2n 0.2n 1.9998u 4u)
RTIN tinsrc tin 10k

XDUT vdd vss clk rst_n in vref ibias tm tin wake cmp_lo cmp_hi crestwake

* output loads: one kit input each
XLWAKE wake vss vss vdd vdd wake_buf sky130_fd_sc_hd__buf_1
XLLO cmp_lo vss vss vdd vdd lo_buf sky130_fd_sc_hd__buf_1
XLHI cmp_hi vss vss vdd vdd hi_buf sky130_fd_sc_hd__buf_1

.save v(vdd) v(ibias) v(wake) v(xdut.win_lo) v(xdut.win_hi) v(xdut.strobe) v(xdut.pulse) v(xdut.reset_n) v(xdut.vcap) v(xdut.tap_lo) v(xdut.tap_hi)
+ i(vvdd) i(vclksup) @r.xdut.rvslice[i] @r.xdut.rvmono[i] @r.xdut.rvcore[i] @r.xdut.rvladder[i] @r.xdut.rvseq[i]

* trtol 2 as in the test-mode bench: at the default the upper window
* comparator latched the wrong way within one 3 ns step in some runs. The
* 200 ns maximum step lengthens the steps between clock edges; at the default
* trtol it let the ripple counter skip phases, as did reltol 2e-4. Gear
* integration took half as long again. Device bypass saves a fifth of the
* load time and moved C1's frame-2 level by 1 mV at most (tt 100 kHz, ss and
* ff 200 kHz, by hand).
.option trtol=2 klu bypass=1
.tran 20n 292u 0 200n

.control
run
let vh = 0.5 * v(vdd)[length(v(vdd)) - 1]
let supply = 2 * vh

* C1 and the strobe over the run, for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata wake_vcap.txt v(xdut.vcap) v(xdut.strobe) v(wake)

* frame ends from STROBE, WAKE read 5 us after the next frame starts
* (RESET_N rising), which also holds when TM strobes every clock
meas tran frame1_end when v(xdut.strobe)=$&vh fall=1
meas tran frame2_end when v(xdut.strobe)=$&vh fall=2
meas tran frame2_start when v(xdut.reset_n)=$&vh rise=2
meas tran frame3_start when v(xdut.reset_n)=$&vh rise=3
let read1 = frame2_start + 5u
let read2 = frame3_start + 5u
meas tran wake1 find v(wake) at=$&read1
meas tran wake2 find v(wake) at=$&read2
let high1 = wake1 gt vh
let high2 = wake2 gt vh
let wake_count = high1 + high2
let wake_frame = 0
if high2 gt 0
  let wake_frame = 2
end
if high1 gt 0
  let wake_frame = 1
end
print wake_frame
print wake_count

* power over frame 2, VDD with the reference and the CLK pin's buffer
meas tran i_vdd avg i(vvdd) from=$&frame1_end to=$&frame2_end
meas tran i_clk avg i(vclksup) from=$&frame1_end to=$&frame2_end
meas tran i_slicer avg @r.xdut.rvslice[i] from=$&frame1_end to=$&frame2_end
meas tran i_mono avg @r.xdut.rvmono[i] from=$&frame1_end to=$&frame2_end
meas tran i_core avg @r.xdut.rvcore[i] from=$&frame1_end to=$&frame2_end
meas tran i_ladder avg @r.xdut.rvladder[i] from=$&frame1_end to=$&frame2_end
meas tran i_seq avg @r.xdut.rvseq[i] from=$&frame1_end to=$&frame2_end
let power_uw = -(i_vdd + i_clk) * supply * 1e6
let p_slicer_nw = i_slicer * supply * 1e9
let p_mono_nw = i_mono * supply * 1e9
let p_core_nw = i_core * supply * 1e9
let p_ladder_nw = i_ladder * supply * 1e9
let p_seq_nw = i_seq * supply * 1e9
let p_reference_nw = 50e-9 * supply * 1e9
let p_clk_nw = -i_clk * supply * 1e9
print power_uw
print p_slicer_nw
print p_mono_nw
print p_core_nw
print p_ladder_nw
print p_seq_nw
print p_reference_nw
print p_clk_nw

* thresholds and C1 as the window comparators decide in frame 2
meas tran decide2 when v(xdut.strobe)=$&vh rise=2
meas tran tap_lo_end find v(xdut.tap_lo) at=$&decide2
meas tran tap_hi_end find v(xdut.tap_hi) at=$&decide2
meas tran vcap_end find v(xdut.vcap) at=$&decide2
let tap_lo_mv = (supply - tap_lo_end) * 1000
let tap_hi_mv = (supply - tap_hi_end) * 1000
let vcap_drop_mv = (supply - vcap_end) * 1000
print tap_lo_mv
print tap_hi_mv
print vcap_drop_mv

* window comparator results held from the frame-2 decision
meas tran win_lo_level find v(xdut.win_lo) at=$&frame2_end
meas tran win_hi_level find v(xdut.win_hi) at=$&frame2_end
let win_lo_frame2 = win_lo_level gt vh
let win_hi_frame2 = win_hi_level gt vh
print win_lo_frame2
print win_hi_frame2

* least time from RESET_N rising to the next pulse
* A weak or absent tone gives no pulse after a release; the measure then
* keeps its preset and the figure reads 0, while WAKE and power still print.
meas tran release1 when v(xdut.reset_n)=$&vh rise=1
meas tran release2 when v(xdut.reset_n)=$&vh rise=2
let next1 = 0
let next2 = 0
meas tran next1 when v(xdut.pulse)=$&vh rise=1 td=$&release1
meas tran next2 when v(xdut.pulse)=$&vh rise=1 td=$&release2
let gap1 = 1e9
let gap2 = 1e9
if next1 gt release1
  let gap1 = (next1 - release1) * 1e9
end
if next2 gt release2
  let gap2 = (next2 - release2) * 1e9
end
let reset_to_pulse_ns = gap1
if gap2 lt gap1
  let reset_to_pulse_ns = gap2
end
if reset_to_pulse_ns ge 1e9
  let reset_to_pulse_ns = 0
end
print reset_to_pulse_ns

* bias gate at the start of frame 2 against its mean over the second half of the frame
meas tran bias_start find v(ibias) at=$&release2
let settled_from = release2 + 64u
let settled_to = release2 + 120u
meas tran bias_settled avg v(ibias) from=$&settled_from to=$&settled_to
let bias_error_mv = (bias_start - bias_settled) * 1000
print bias_error_mv
.endc

.end
