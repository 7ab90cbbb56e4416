* crestwake top level

.include cw_input_comparator.spice
.include cw_monostable.spice
.include cw_core.spice
.include cw_ladder.spice
.include ../build/rtl/cw_sequencer.spice

.subckt crestwake VDD VSS CLK RST_N IN VREF IBIAS TM TIN WAKE CMP_LO CMP_HI

* supply straps, one a block, so that a bench can read each block's current
RVSLICE VDD vdd_slice sky130_fd_pr__res_generic_m1 w=2 l=20
RVMONO VDD vdd_mono sky130_fd_pr__res_generic_m1 w=2 l=20
RVCORE VDD vdd_core sky130_fd_pr__res_generic_m1 w=2 l=20
RVLADDER VDD vdd_ladder sky130_fd_pr__res_generic_m1 w=2 l=20
RVSEQ VDD vdd_seq sky130_fd_pr__res_generic_m1 w=2 l=20

XSLICER vdd_slice VSS CLK IN VREF SLICE cw_input_comparator
XSEQ vdd_seq VSS CLK RST_N TM TIN SLICE WIN_LO WIN_HI EDGE LADEN STROBE RESET_REQ RESET_HOLD WAKE CMP_LO CMP_HI cw_sequencer
XMONO vdd_mono VSS EDGE PULSE cw_monostable
XCORE vdd_core VSS IBIAS PULSE LADEN STROBE RESET_REQ RESET_HOLD TAP_LO TAP_HI LADBOT VCAP WIN_LO WIN_HI RESET_N cw_core
XLADDER vdd_ladder VSS TAP_LO TAP_HI LADBOT cw_ladder

* wire estimates between blocks, about 0.1 fF/um
CW1 SLICE VSS 10f
CW2 EDGE VSS 10f
CW3 PULSE VSS 15f
CW4 LADEN VSS 15f
CW5 STROBE VSS 15f
CW6 RESET_REQ VSS 10f
CW7 RESET_HOLD VSS 10f
CW8 WIN_LO VSS 15f
CW9 WIN_HI VSS 15f
CW10 TAP_LO VSS 10f
CW11 TAP_HI VSS 10f
CW12 LADBOT VSS 10f
CW13 CLK VSS 20f

.ends crestwake
