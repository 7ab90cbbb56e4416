* cw_monostable: 20 ns pulse on each edge of IN, T = R_m C_m ln2

.subckt cw_monostable VDD VSS IN OUT

* ramp driver, on-resistance about 1.5 kOhm, 1% of R_m
XN1 drive IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 drive IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* R_m, 13 units of 9.62 kOhm: 15 less the parasitic and gate load on the ramp
* (15 units gave 23 ns at tt)
XR1 drive r1 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR2 r1 r2 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR3 r2 r3 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR4 r3 r4 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR5 r4 r5 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR6 r5 r6 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR7 r6 r7 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR8 r7 r8 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR9 r8 r9 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR10 r9 r10 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR11 r10 r11 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR12 r11 r12 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR13 r12 ramp VSS sky130_fd_pr__res_high_po w=0.35 l=8.7

* C_m, the same unit as C1
XC1 ramp VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* ramp sense, trip 0.49 to 0.52 VDD over corners (DC sweep)
* lvt PMOS because the standard PMOS puts the trip near 0.4 VDD, which
* makes the rising and falling widths differ by 30%; long channels hold
* the crowbar current through the slow ramp to about 1 uA
XN2 late_b ramp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP2 late_b ramp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18

* edge restore and pulse
XB1 late_b VSS VSS VDD VDD late sky130_fd_sc_hd__inv_1
XX1 IN late VSS VSS VDD VDD pulse_b sky130_fd_sc_hd__xor2_1
XB2 pulse_b VSS VSS VDD VDD OUT sky130_fd_sc_hd__inv_4

.ends cw_monostable
