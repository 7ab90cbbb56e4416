* crestwake model: input comparator trip points on two short ramps

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

VVDD vdd 0 {vdd}
VVSS vss 0 0

* clock, rising at every even microsecond
VCLK clksrc 0 pulse(0 {vdd} 0 0.2n 0.2n 0.9998u 2u)
XCLKBUF clksrc vss vss vdd vdd clk sky130_fd_sc_hd__buf_2

* INP held 12 mV low, ramped from +2 to +9 mV at 0.25 mV a clock, held 12
* mV high, then ramped from -2 to -9 mV, all through 10 kOhm
VINP inpsrc 0 pwl(0 0.888 10u 0.888 10.0002u 0.902 66u 0.909 66.0002u 0.912 72u 0.912 72.0002u 0.898 128u 0.891)
RINP inpsrc inp 10k
VINN innsrc 0 0.9
RINN innsrc inn 10k

XDUT vdd vss clk inp inn out cw_input_comparator
COUT out 0 5f

.save v(vdd) v(out) v(inpsrc) v(innsrc)

* as in the hysteresis bench: millivolts against a 1.8 V swing
.option reltol=1e-5 vntol=1e-8
.tran 10n 128u

.control
run
set wr_singlescale
set wr_vecnames
wrdata slicer.txt v(vdd) v(out) v(inpsrc) v(innsrc)
.endc

.end
