# crestwake

crestwake is a tone wake-up macro for the always-on path of a sub-GHz radio on SKY130 at 1.8 V. WAKE rises when a tone below 250 kHz lies between 75 and 135 kHz, and the whole macro draws under 1 uW. Each edge of the sliced tone fires a 20 ns pulse that takes a 20 mV charge packet off a 2 pF capacitor (C1). At the end of every 128 us frame two clocked comparators judge C1 against a resistor ladder that carries the same mirrored current, so the thresholds track the packet through resistor and capacitor ratios alone.

```
IN, VREF --[cw_input_comparator]--SLICE--+
             clocked, hysteresis         |
TIN, TM, CLK, RST_N ------------> [cw_sequencer]--EDGE--> [cw_monostable]--PULSE--+
                                    sync, /64, strobe,        RC 20 ns             |
WAKE, CMP_LO, CMP_HI <------------  reset, WAKE register                           |
                                         |  LADEN, STROBE, RESET_REQ, RESET_HOLD   |
                                         v                                         v
IBIAS --> [cw_core] reference -- 40-unit array --+-- switch -- cascode -- VCAP (C1, reset PMOS)
                                                 +-- switch -- cascode -- LADBOT
                    window comparators: TAP_LO and TAP_HI against VCAP, WIN_LO, WIN_HI
          [cw_ladder] VDD -- R1 (20 units) -- TAP_LO -- R2 (16 units) -- TAP_HI -- LADBOT
```

One array of 40 mirror units serves both paths in turn: it feeds C1 while PULSE is high and the ladder while LADEN is high, with the packet taking priority. The packet and the thresholds therefore come from the same transistors. The lower threshold sits (R1/R_m)(C1/C_m)/ln 2 = 19.2 packets below VDD and the upper one 34.6 packets below, and process, temperature and the absolute bias current cancel.

Each window comparator is a StrongARM latch whose tail is mirrored from the bias gate and turned on by LADEN a microsecond before the strobe, so the charge that the input pair takes from C1 and the taps has settled before the decision. At the top of the common-mode range the pair's sources sit about 0.8 V up, which is as far as the latch could pull through them. Once either latch node has fallen an hvt PMOS threshold, the latch is detached from the pair and a second NMOS pair pulls it to ground, so the outputs reach full levels without moving the pair's tail.

crestwake has no feedback amplifier and no self-biased block. Its only bias is the 50 nA reference current into IBIAS, and the wake bench prints how far the bias gate still is from its final value at the start of the second frame.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | in | 500 kHz frame clock, through a kit buffer |
| RST_N | in | reset, synchronised to CLK by two flops |
| IN, VREF | in | tone about 0.9 V and its 0.9 V reference, each through 10 kOhm |
| IBIAS | in | 50 nA reference current |
| TM, TIN | in | test mode, and the tester's edge input while TM is high |
| WAKE | out | high for a frame when the last frame's count lay inside the window |
| CMP_LO, CMP_HI | out | window comparator results in test mode |

## Results

Every figure below comes from one whole `signoff run signoff/crestwake.toml` (the CI run of `make check`, 29 minutes on 8 cores), on the schematic at the corners named; nothing is extracted yet. Corners are tt (1.8 V, 27 C), ss (1.62 V, -20 C, high R and C) and ff (1.98 V, 85 C, low R and C). Mismatch samples are fixed-seed samples at tt.

| Row of the specification | Limit | Result | Bench, corners |
|---|---|---|---|
| wake_tt, wake_corners: 100 kHz, 50 mV sets WAKE by frame 2 | frame 1 or 2 | frame 2 at tt, ss and ff | wake, tt ss ff |
| reject_tt, reject_corners: 40 and 200 kHz leave WAKE low | 0 frames | 0 at tt, ss and ff | wake, tt ss ff |
| power at 100 kHz | at most 1.0 uW | 0.828 uW | wake, tt |
| count_lower | 15 to 23 | 20, 19, 20 | testmode, tt ss ff |
| count_upper | 28 to 42 | 36, 35, 36 | testmode, tt ss ff |
| count_lower_mismatch, count_upper_mismatch | as above | 19 to 20, 35 to 36 | testmode, 10 samples |
| count_lower_10pct, count_upper_10pct (stretch) | 17.3 to 21.1, 31.1 to 38.1 | 19 to 20, 35 to 36 | testmode, tt ss ff and samples |
| slicer_quiet: 3 mV gives no pulse | 0 pulses | 0 in 30 samples | slicer, tt |
| slicer_every_edge: 50 mV at 201 kHz, a pulse on every edge | 0 errors | 0 in 30 samples | slicer, tt |
| step_linearity | under 10% | 6.89% | linearity, ss |
| droop | under 10 mV | 0.93 mV | droop, ff |
| model_agreement, logic_bench, logic_reset, flow_setup, flow_hold, flow_route | | not built yet | signoff/pending |

The project's own stretch rows print, at every corner, the nominal slicer (no pulse at 3 mV and no lost edge at 50 mV at tt, ss and ff), the input comparator's hysteresis (5.25, 4.5 and 4.5 mV) and the window comparators' output flips while C1 is reset (none). The window bench reads offsets of +1.15 and +0.96 mV at tt, +0.91 and +1.50 mV at ss and +0.61 and +0.09 mV at ff for the lower (0.8 V) and upper (VDD - 0.4 V) common mode, and 61, 51 and 96 ns to decide at 1 mV overdrive.

The same run prints the project's own figures beside the rows:

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| power at 100 kHz (uW) | 0.828 | 0.685 | 1.294 | wake |
| input comparator, monostable, core, ladder, sequencer (nW) | 227, 112, 82, 81, 148 | 177, 86, 90, 75, 109 | 358, 300, 126, 85, 214 | wake, 100 kHz |
| reference and CLK pin (nW) | 90, 88 | 81, 67 | 99, 110 | wake, 100 kHz |
| taps below VDD at the frame-2 decision (mV) | 367, 660 | 405, 729 | 321, 578 | wake, 100 kHz |
| C1 drop at the frame-2 decision, 40, 100 and 200 kHz (mV) | 202, 486, 967 | 226, 558, 1113 | 184, 419, 835 | wake |
| bias gate error at the start of frame 2 (mV) | 0.62 | 0.70 | 1.05 | wake, 100 kHz |
| least time from RESET_N rising to a pulse (ns) | 11.5 | 14.2 | 10.4 | wake, 200 kHz |
| step at the first and fortieth pulse (mV) | | 22.68, 21.11 | | linearity |
| excess charge of the first and fortieth packet (fC) | | 1.82, 0.39 | | linearity |
| droop from VDD, from a VCAP of 1.41 V (mV) | | | -0.62, 0.93 | droop |
| PULSE count beside the TIN count | 64, 64 | 64, 64 | 64, 64 | testmode |
| slicer pulse width (ns), 30 samples | 19.8 to 20.1 | | | slicer, 50 mV |
| input comparator energy a clock (pJ), 30 samples | 0.45 to 0.47 | | | slicer, 50 mV |

The input comparator (227 nW at tt) is over its 100 nW line in the plan's power budget; the whole macro still meets the row. The bias gate error and the bias kicks of the core are over the review's 0.3 mV targets (doc/design_review.rst, R6 and R13).

Open rows and parts not yet built are listed in signoff/pending with their reasons. `make wake` runs the wake bench alone at tt with the 100 kHz tone and prints the same wake and power figures.

## Set-up and use

The project needs ngspice, yosys (with read_slang built in), Magic, netgen, KLayout, Python 3 with gdstk (from requirements.txt) and the SKY130 kit under $PDK_ROOT, and the sign-off command `signoff`, which judges every row of the specification. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine two commands do all of the set-up:

```
make wake      # whole-macro wake bench at typical: WAKE per frame and the power
make check     # pytest tests, then signoff run on every configuration in signoff/
```

`.ci/run` installs the Python packages into a venv of its own, prints signoff/pending and runs `make check`. `make sizing` writes the gm/ID, current density and delay tables that the blocks were sized from (build/sizing). `make wake-ss` runs the wake bench at the slow corner with the 200 kHz tone.

## Layout of the project

| Path | Contents |
|---|---|
| spice/ | one block a file, hand-written SPICE, and the top level crestwake.spice |
| rtl/ | the sequencer in SystemVerilog, synthesised by make to kit cells (build/rtl) |
| benches/ | ngspice decks, one for every transistor row and a few of the project's own |
| crestwake/ | the count extractor, the sizing sweeps and the netlist writer |
| signoff/ | the configuration, the copy of the locked limits, and the pending list |
| tests/ | extractor tests, their records (tests/cases) and planted bugs (tests/faults) |
| doc/ | the design review table and the design failures met so far |
