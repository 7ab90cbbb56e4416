* crestwake model: input-referred noise of the three comparators by .noise, an estimate

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

* ngspice has no periodic noise analysis and a StrongARM has no steady
* evaluating state, so each comparator is held as its evaluation starts: tail
* on, precharge open, and the input pair's drains pinned at VDD by sources
* whose currents are read. The figure is the pair's input-referred noise
* density; the command turns it into a sampled noise with the decision time.

VVDD vdd 0 {vdd}
VVSS vss 0 0

* one core for each window comparator, VCAP held at its tap. READY is
* pinned low so that the strobe keeps the precharge open, and RESET_HOLD is
* high so that the tails' held gate is joined to the bias gate, which an
* operating point needs; the reset of C1 it turns on works into the source.
VCAPLO vcap_lo 0 dc {vdd - TAP_LO_V} ac 1
VCAPHI vcap_hi 0 dc {vdd - TAP_HI_V} ac 1
IBIASLO vdd ibias_lo 50n
IBIASHI vdd ibias_hi 50n
XCORELO vdd vss ibias_lo vss vdd vdd vss vdd tap_lo_a tap_hi_a ladbot_a vcap_lo win_lo_a win_hi_a reset_n_a cw_core
XLADLO vdd vss tap_lo_a tap_hi_a ladbot_a cw_ladder
XCOREHI vdd vss ibias_hi vss vdd vdd vss vdd tap_lo_b tap_hi_b ladbot_b vcap_hi win_lo_b win_hi_b reset_n_b cw_core
XLADHI vdd vss tap_lo_b tap_hi_b ladbot_b cw_ladder
VPLO xcorelo.xlo_p 0 {vdd}
VQLO xcorelo.xlo_q 0 {vdd}
VRLO xcorelo.ready_lo 0 0
VPHI xcorehi.xhi_p 0 {vdd}
VQHI xcorehi.xhi_q 0 {vdd}
VRHI xcorehi.ready_hi 0 0
HLO diff_lo 0 poly(2) VPLO VQLO 0 1 -1
HHI diff_hi 0 poly(2) VPHI VQHI 0 1 -1

* input comparator, CLK high, both inputs at 0.9 V through 10 kOhm
VINP inpsrc 0 dc 0.9 ac 1
RINP inpsrc inp 10k
VINN innsrc 0 0.9
RINN innsrc inn 10k
XDUT vdd vss vdd inp inn out cw_input_comparator
VPIN xdut.p 0 {vdd}
VQIN xdut.q 0 {vdd}
HIN diff_in 0 poly(2) VPIN VQIN 0 1 -1

.control
noise v(diff_lo) VCAPLO dec 10 1k 1g
setplot noise1
let density_lo = inoise_spectrum[40]
let frequency_lo = frequency[40]
noise v(diff_hi) VCAPHI dec 10 1k 1g
setplot noise3
let density_hi = inoise_spectrum[40]
noise v(diff_in) vinp dec 10 1k 1g
setplot noise5
let density_in = inoise_spectrum[40]
print noise1.density_lo noise3.density_hi noise5.density_in noise1.frequency_lo
.endc

.end
