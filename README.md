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

One array of 40 mirror units serves both paths in turn: it feeds C1 while PULSE is high and the ladder while LADEN is high, with the packet taking priority. The ladder lets go at PULSE and the packet switch closes 3 to 6 ns later, so the array's drain is at ground when every packet starts, in test mode as between normal-mode pulses. The packet and the thresholds therefore come from the same transistors. The lower threshold sits (R1/R_m)(C1/C_m)/ln 2 = 19.2 packets below VDD and the upper one 34.6 packets below, and process, temperature and the absolute bias current cancel.

Each window comparator is a StrongARM latch whose tail is mirrored and turned on by LADEN a microsecond before the strobe, so the charge that the input pair takes from C1 and the taps has settled before the decision. The tails mirror from a gate of their own, held on a 0.49 pF MIM, which a switch joins to IBIAS only while LADEN is low or the part is in reset. Their drains swing about 0.8 V as LADEN switches them, and on the array's gate that kick left the ladder 4% above its settled current at the strobe. At the top of the common-mode range the pair's sources sit about 0.8 V up, which is as far as the latch could pull through them. Once either latch node has fallen an hvt PMOS threshold, the latch is detached from the pair and a second NMOS pair pulls it to ground, so the outputs reach full levels without moving the pair's tail.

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

Every figure below comes from the CI run of `make check` on a clean clone (66 minutes on 8 cores, 402.1 run minutes in 137 runs, the longest a normal-bench run of 21.0 minutes), that is `signoff run signoff/core.toml` and `signoff run signoff/crestwake.toml`. The core (cw_core, with both window comparators) is drawn, and every bench that holds it ran on its extracted netlist (capacitance only); the input comparator, monostable, ladder and sequencer are schematics. Corners are tt (1.8 V, 27 C), ss (1.62 V, -20 C, high R and C) and ff (1.98 V, 85 C, low R and C). Mismatch samples are fixed-seed samples at tt.

| Row of the specification | Limit | Result | View | Bench, corners |
|---|---|---|---|---|
| wake_tt, wake_corners: 100 kHz, 50 mV sets WAKE by frame 2 | frame 1 or 2 | frame 2 at tt, ss and ff | core extracted | wake, tt ss ff |
| reject_tt, reject_corners: 40 and 200 kHz leave WAKE low | 0 frames | 0 at tt, ss and ff | core extracted | wake, tt ss ff |
| power at 100 kHz | at most 1.0 uW | 0.938 uW | core extracted | wake, tt |
| count_lower | 15 to 23 | 19, 18, 20 | core extracted | testmode, tt ss ff |
| count_upper | 28 to 42 | 34, 32, 35 | core extracted | testmode, tt ss ff |
| count_lower_mismatch, count_upper_mismatch | as above | 18 to 20, 33 to 36 | core extracted | testmode, 10 samples |
| count_lower_10pct, count_upper_10pct (stretch) | 17.3 to 21.1, 31.1 to 38.1 | 18 to 20, 32 to 36 | core extracted | testmode, tt ss ff and samples |
| slicer_quiet: 3 mV gives no pulse | 0 pulses | 0 in 30 samples | schematic | slicer, tt |
| slicer_every_edge: 50 mV at 201 kHz, a pulse on every edge | 0 errors | 0 in 30 samples | schematic | slicer, tt |
| step_linearity | under 10% | 5.93% | core extracted | linearity, ss |
| droop | under 10 mV | 1.09 mV | core extracted | droop, ff |
| core_droop (drawn core alone) | -10 to 10 mV | met at tt, ss and ff | extracted | droop, signoff/core.toml |
| model_agreement, logic_bench, logic_reset, flow_setup, flow_hold, flow_route | | not built yet | | signoff/pending |

The drawn core passes the kit's KLayout DRC deck and Magic's full rules with no error, and its LVS matches 263 devices and 15 ports (217 devices and 113 nets with parallel units merged). It measures 57.00 by 96.71 um (5512.5 um2) and carries 545 fF of extracted wiring (signoff/core.toml, CI run). The plot is doc/plots/core_layout.png, made by `make layout-png`.

The project's own rows, at every corner:

| Row | Limit | Result | View | Bench |
|---|---|---|---|---|
| wake_80k_tt: 80 kHz, 50 mV sets WAKE by frame 2 | frame 1 or 2 | frame 2 | core extracted | wake, tt |
| reject_150k_corners: 150 kHz, 50 mV leaves WAKE low | 0 frames | 0 at tt, ss and ff, WIN_HI high at every decision | core extracted | wake |
| normal_count_lower_agreement: normal-mode less test-mode lower count | -1 to 1 | 0, -1, 0 | core extracted | normal, tt ss ff |
| normal_count_upper_agreement: the same for the upper count | -1 to 1 | 0, 0, 1 | core extracted | normal, tt ss ff |
| slicer_every_edge_corners, slicer_quiet_corners (stretch) | 0 | 0 at tt, ss and ff | schematic | slicer |
| slicer_hysteresis (stretch) | 4 to 6 mV | 5.25, 4.5, 4.5 mV | schematic | hysteresis |
| window_hold (stretch) | 0 flips | 0 at tt, ss and ff | schematic | window |

The normal bench counts the same part in test-mode timing and then in whole normal-mode frames of 64 clocks with 15 to 23 and 28 to 40 edges, one strobe a frame: 19 and 34 against 19 and 34 at tt, 17 and 32 against 18 and 32 at ss, 19 and 36 against 19 and 35 at ff. Interpolated between frames, C1 crosses the taps at 18.07 and 33.01 edges against 18.03 and 33.17 in test mode at tt. The packet switch closes 3 to 6 ns after PULSE while the ladder switch opens at once, so the array's drain has fallen to ground before every packet in both modes (doc/failures.rst). At ss the bench gives the same counts with its longest time step halved (a hand run of its deck). The window bench, with the tails on their held bias as in the core, reads offsets of +2.15 and +1.95 mV at tt, +1.91 and +1.50 mV at ss and +1.60 and +1.09 mV at ff for the lower (0.8 V) and upper (VDD - 0.4 V) common mode, and 64, 57 and 56 ns to decide at 1 mV overdrive (schematic of the comparator).

The same run prints these figures beside the rows:

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| power at 100 kHz (uW) | 0.938 | 0.766 | 1.431 | wake |
| input comparator, monostable, core, ladder, sequencer (nW) | 226, 186, 125, 79, 146 | 177, 154, 103, 73, 110 | 351, 377, 193, 83, 215 | wake, 100 kHz |
| CLK pin (nW) | 87 | 67 | 112 | wake, 100 kHz |
| taps below VDD at the frame-2 decision (mV) | 355, 636 | 394, 707 | 309, 553 | wake, 100 kHz |
| C1 drop at the frame-2 decision, 40, 100, 150 and 200 kHz (mV) | 197, 487, 731, 971 | 235, 579, 869, 1154 | 168, 414, 621, 825 | wake |
| bias gate error at the start of frame 2 (mV) | -0.08 | 0.05 | -0.23 | wake, 100 kHz |
| least time from RESET_N rising to a pulse (ns) | 11.4 | 14.0 | 10.4 | wake, 200 kHz |
| step at pulses 1, 2, 39 and 40 (mV) | | 23.19, 22.86, 22.72, 21.82 | | linearity |
| same-polarity step changes, 1 against 39 and 2 against 40 (%) | | 2.02, 4.58 | | linearity |
| pulse widths after a rising and a falling edge (ns) | | 25.8, 24.8 | | linearity |
| excess charge of the first and fortieth packet (fC) | | 2.99, 1.79 | | linearity |
| droop from VDD, from a VCAP of 1.42 V (mV) | | | -1.09, 0.94 | droop |

The input comparator (226 nW at tt) is over its 100 nW line in the plan's power budget; the whole macro still meets the row. The packet switch's delay raised the monostable's figure from 114 to 186 nW, because PULSE now drives its 0.1 pF, and the core's from 101 to 125 nW at tt (this CI run against the one before). With the comparators' tails on their own held bias, the bias gate is within 0.3 mV of its settled value at the start of frame 2 at every corner with the 100 kHz tone (R6). The bias kick over the first pulse at ss (2.55 mV) is still over the review's 0.3 mV target (doc/design_review.rst, R13).

The crossings of the specification's ranges (ss at 1.98 V, ff at 1.62 V, and each process with the other's passives) are run by `make crossings` outside CI, on the schematic, and tabled in doc/crossings.rst. The step change misses 10% at ss with 1.98 V (12.77%) and at ff with 1.62 V (14.36%), from the monostable's rise and fall asymmetry, the hysteresis is 3.5 mV at ss with 1.98 V, and at ss with low R and C the test-mode counts (16 and 30) fall below the 10% stretch rows, though inside the specification's limits. These are in signoff/pending.

Open rows and parts not yet built are listed in signoff/pending with their reasons. `make wake` runs the wake bench alone at tt with the 100 kHz tone and prints the same wake and power figures.

## Set-up and use

The project needs ngspice, yosys (with read_slang built in), Magic, netgen, KLayout, Python 3 with gdstk (from requirements.txt) and the SKY130 kit under $PDK_ROOT, and the sign-off command `signoff`, which judges every row of the specification. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine two commands do all of the set-up:

```
make wake      # whole-macro wake bench at typical: WAKE per frame and the power
make check     # pytest tests, then signoff run on every configuration in signoff/
```

Both build the project's venv (.venv, from requirements.txt) when it is missing. `.ci/run` makes the same venv itself, prints signoff/pending and runs `make check`. `make sizing` writes the gm/ID, current density and delay tables that the blocks were sized from (build/sizing). `make wake-ss` runs the wake bench at the slow corner with the 200 kHz tone. `make layout` draws the core into build/layout, and `make layout-png` redraws doc/plots/core_layout.png from it. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges (crossings/crossings.toml, never run by CI) and writes doc/crossings.rst.

## Layout of the project

| Path | Contents |
|---|---|
| spice/ | one block a file, hand-written SPICE, and the top level crestwake.spice |
| rtl/ | the sequencer in SystemVerilog, synthesised by make to kit cells (build/rtl) |
| benches/ | ngspice decks, one for every transistor row and a few of the project's own |
| crestwake/ | the count extractor, the sizing sweeps and the netlist writer |
| layout/ | the core's layout script (gdstk, with the kit's Magic device generators) and the window comparator's |
| signoff/ | the configurations of the macro and of the drawn core, the copies of the locked limits, and the pending list |
| crossings/ | the configuration of the runs at the crossings of the specification's ranges |
| tests/ | extractor tests, their records (tests/cases) and planted bugs (tests/faults) |
| doc/ | the design review table, the design failures met so far, the crossings table and the layout plot |
