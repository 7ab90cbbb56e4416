* crestwake slicer bench: input comparator, test-mode mux and monostable on a tone

.include ../spice/cw_input_comparator.spice
.include ../spice/cw_monostable.spice

* 3 mV at 100 kHz must stay quiet; 50 mV at 201 kHz advances 144.7 degrees a
* clock and drifts slowly, so 200 us samples the tone at every phase. The
* 100 kHz tone has exactly five samples a cycle, so after the first cycle
* the samples repeat, and 50 us of it shows all that a longer run would.
.param amp = 50e-3
.param fin = {amp > 10e-3 ? 201e3 : 100e3}
.param window = {amp > 10e-3 ? 200u : 50u}

* supplies, the comparator on its own source for its energy
VVDD vdd 0 {vdd}
VDUT vdd_dut 0 {vdd}
VVSS vss 0 0

* clock, rising at every even microsecond
VCLK clksrc 0 pulse(0 {vdd} 0 0.2n 0.2n 0.9998u 2u)
XCLKBUF clksrc vss vss vdd vdd clk sky130_fd_sc_hd__buf_2

* tone and reference through 10 kOhm
VTONE tonesrc 0 sin(0.9 {amp} {fin})
RTONE tonesrc inp 10k
VREF refsrc 0 0.9
RREF refsrc inn 10k

XDUT vdd_dut vss clk inp inn slice cw_input_comparator
CSLICE slice 0 2f

* sequencer's test-mode mux, S low selects SLICE
XMUX slice vss vss vss vss vdd vdd edge sky130_fd_sc_hd__mux2_1

XMONO vdd vss edge pulse cw_monostable

* switch gate load: four W=1 L=0.15 gates, about 1.5 fF each, and 5 fF of wire
XLOAD1 vss pulse vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLOAD2 vss pulse vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLOAD3 vss pulse vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLOAD4 vss pulse vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CPULSE pulse 0 5f

* tone frequency in MHz and the window in ms for the control block, which
* cannot read params
VFIN finref 0 {fin / 1e6}
VWINDOW windowref 0 {window * 1e3}

.save v(pulse) v(vdd_dut) v(finref) v(windowref) i(VDUT)

* See the hysteresis bench for the tight reltol.
.option reltol=1e-5 vntol=1e-8
.tran 10n {window + 12u}

.control
run
let half = 0.5 * v(vdd_dut)[0]
let fin = v(finref)[0] * 1e6
let start = 10u
let stop = start + v(windowref)[0] * 1e-3

* pulse rising edges after the first few clocks
let count = length(time)
let high = v(pulse) gt half
let rising = (high[1,count - 1] - high[0,count - 2]) gt 0.5
let edge_time = time[1,count - 1]
let counted = rising * (edge_time ge start) * (edge_time lt stop)
let pulses = floor(mean(counted) * length(counted) + 0.5)
print pulses

* Every tone half-cycle must give exactly one pulse. The windows open 0.1 us
* before each zero crossing to take a trip point below it, and run one
* half-period, which covers the wait of up to one clock for the next sample.
let half_period = 0.5 / fin
let first = ceil((start + 0.1u) / half_period)
let last = floor((stop + 0.1u) / half_period) - 1
let edge_errors = 0
let windows = 0
let index = first
while index le last
  let open = index * half_period - 0.1u
  let found = mean(rising * (edge_time ge open) * (edge_time lt (open + half_period))) * length(rising)
  if abs(found - 1) gt 0.5
    let edge_errors = edge_errors + 1
  end
  let windows = windows + 1
  let index = index + 1
end
print edge_errors windows

* mean pulse width, where there are pulses
if pulses gt 0
  meas tran high_time integ high from=$&start to=$&stop
  let pulse_width_ns = high_time / pulses * 1e9
  print pulse_width_ns
end

* comparator energy a clock
meas tran charge integ i(VDUT) from=$&start to=$&stop
let energy_pj = -charge * 2 * half / ((stop - start) / 2u) * 1e12
print energy_pj
.endc

.end
