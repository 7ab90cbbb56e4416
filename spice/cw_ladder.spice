* cw_ladder: window thresholds below VDD, carried by the ladder array's copy of I0

.subckt cw_ladder VDD VSS TAP_LO TAP_HI BOT

* R1, 20 units: 384 mV at 2 uA
XR1 VDD a1 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR2 a1 a2 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR3 a2 a3 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR4 a3 a4 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR5 a4 a5 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR6 a5 a6 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR7 a6 a7 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR8 a7 a8 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR9 a8 a9 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR10 a9 a10 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR11 a10 a11 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR12 a11 a12 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR13 a12 a13 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR14 a13 a14 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR15 a14 a15 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR16 a15 a16 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR17 a16 a17 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR18 a17 a18 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR19 a18 a19 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR20 a19 TAP_LO VSS sky130_fd_pr__res_high_po w=0.35 l=8.7

* R2, 16 units: 691 mV total
XR21 TAP_LO b1 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR22 b1 b2 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR23 b2 b3 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR24 b3 b4 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR25 b4 b5 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR26 b5 b6 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR27 b6 b7 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR28 b7 b8 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR29 b8 b9 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR30 b9 b10 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR31 b10 b11 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR32 b11 b12 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR33 b12 b13 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR34 b13 b14 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR35 b14 b15 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
XR36 b15 TAP_HI VSS sky130_fd_pr__res_high_po w=0.35 l=8.7

* current leaves through a separate strap so that the comparator senses TAP_HI
* without the drop of the 2 uA in the wire
RS TAP_HI BOT sky130_fd_pr__res_generic_m1 w=0.14 l=4

* kickback reservoirs, 0.25 pF each, to VDD like C1
XC1 TAP_LO VDD sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC2 TAP_HI VDD sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

.ends cw_ladder
