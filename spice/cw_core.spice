* cw_core: charge-packet integrator with the ladder current, window comparators and reset

.include cw_window_comparator.spice

.subckt cw_core VDD VSS IBIAS PULSE LADEN STROBE RESET_REQ RESET_HOLD TAP_LO TAP_HI LADBOT VCAP WIN_LO WIN_HI RESET_N

* reference branch, self-cascode on the 50 nA input
* The lvt cascode sits a threshold step below the unit, which holds the unit
* drain near 60 mV without a second bias current. W/L 0.105 against 4 for
* the array cascodes keeps the two at the same current density.
XRT IBIAS IBIAS ref_drain VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRU ref_drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* one array of 40 units, 50 nA each (gm/ID 22 at L=1, 100 nA/um, tt table)
* The same units feed C1 and the ladder in turn, so the ratio between the
* packet and the thresholds needs no matching. The array is small because
* C1 recharges the drains on every pulse (about 0.4 fC per um2 of gate).
XU1 drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XU2 drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XU3 drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XU4 drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XU5 drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XU6 drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XU7 drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XU8 drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XU9 drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XU10 drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XU11 drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XU12 drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XU13 drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XU14 drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XU15 drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XU16 drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XU17 drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XU18 drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XU19 drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XU20 drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XU21 drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XU22 drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XU23 drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XU24 drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XU25 drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XU26 drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XU27 drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XU28 drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XU29 drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XU30 drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XU31 drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XU32 drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XU33 drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XU34 drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XU35 drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XU36 drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XU37 drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XU38 drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XU39 drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XU40 drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.0725 as=0.0725 pd=0.79 ps=0.79

* steering, the packet has priority over the ladder
* The packet switch closes 3 to 6 ns after PULSE rises (RC and buffer), while
* the ladder switch opens at once, so in test mode too the array drain has
* fallen to ground before a packet starts, as it rests between normal-mode
* pulses. Without the delay each normal-mode packet refilled the drain (about
* 2.5 fC, 6% of a packet, at tt) and test mode read counts 1 to 2 high.
XSC drain pulse_d source_c VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSL drain ladder_on source_l VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ladder on while LADEN is high and neither PULSE nor its delayed copy is
XLG PULSE pulse_d LADEN VSS VSS VDD VDD ladder_on sky130_fd_sc_hd__nor3b_1

* packet delay, 48 kOhm on 0.1 pF
* One RC stage switches once per edge; a chain of eight kit delay cells did
* the same job but took 2.6 times the simulator's time points per pulse. The
* buffer trips below half VDD, so the switch stays closed 0.4 to 1.4 ns
* longer than PULSE.
XRD1 PULSE delay1 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XRD2 delay1 delay2 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XRD3 delay2 delay3 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XRD4 delay3 delay4 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XRD5 delay4 pulse_rc VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XCD pulse_rc VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XPB pulse_rc VSS VSS VDD VDD pulse_d sky130_fd_sc_hd__clkdlybuf4s50_1

* cascodes above the switches, so VCAP and LADBOT never see the switched node
XKC VCAP cascode source_c VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKL LADBOT cascode source_l VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias filter
* The cascode gates reach the mirror gate through 96 kOhm and sit on their
* own 0.25 pF, so the kick of a switching cascode source stays off IBIAS.
XRF1 IBIAS filter1 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XRF2 filter1 filter2 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XRF3 filter2 filter3 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XRF4 filter3 filter4 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XRF5 filter4 filter5 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XRF6 filter5 filter6 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XRF7 filter6 filter7 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XRF8 filter7 filter8 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XRF9 filter8 filter9 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XRF10 filter9 cascode VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XCF cascode VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCB IBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1

* C1, 10 units of 200 fF, the monostable's C_m unit
XC1 VCAP VDD sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC2 VCAP VDD sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC3 VCAP VDD sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC4 VCAP VDD sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC5 VCAP VDD sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC6 VCAP VDD sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC7 VCAP VDD sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC8 VCAP VDD sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC9 VCAP VDD sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC10 VCAP VDD sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* reset, hvt against the off-state leakage into a low VCAP
* (1.2 pA at ff with VCAP 0.9 V low); 25 kOhm on at ss, tau 50 ns with C1
XRS VCAP RESET_N VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5 ad=0.16 as=0.16 pd=1.68 ps=1.68
XRG RESET_REQ ready_lo ready_hi RESET_HOLD VSS VSS VDD VDD RESET_N sky130_fd_sc_hd__a31oi_1

* comparator tail bias
* Each tail's mirror drain swings about 0.8 V as LADEN switches it, and on the
* mirror's own gate that kicked IBIAS by 5 mV at ff, so the ladder carried 4%
* more than its settled current at the strobe. The tails mirror from their
* own gate on XCT instead. XTB joins it to IBIAS while LADEN and its delayed
* copy are both low, or through a reset; the comparators see LADEN through
* the delay, so the switch opens before the tails turn on and closes as they
* turn off, when the charge kicked onto XCT comes back.
* minimum switch: opening it moves IBIAS 0.44 mV at ff
XTB IBIAS track tailbias VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.49 pF keeps the tails' kick to 8 mV, about a quarter more tail current
XCT tailbias VSS sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
* 0.4 to 0.7 ns, so that the switch is open before the tails start; the
* dlygate4sd3 cell drew 38 nA at ss through its long hvt PMOS
XDL LADEN VSS VSS VDD VDD laden_d sky130_fd_sc_hd__clkdlybuf4s50_1
XTK LADEN laden_d RESET_HOLD VSS VSS VDD VDD track sky130_fd_sc_hd__o21bai_1

* window comparators
XLO VDD VSS tailbias laden_d STROBE TAP_LO VCAP WIN_LO ready_lo cw_window_comparator
XHI VDD VSS tailbias laden_d STROBE TAP_HI VCAP WIN_HI ready_hi cw_window_comparator

.ends cw_core
