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

RESULTS_TABLE

Figures from the schematic come from `signoff sim signoff/crestwake.toml BENCH --corner CORNER` (the bench and corner are named in each row) or from `make wake`. No block is drawn yet, so no figure is from an extracted layout. Open rows and parts not yet built are listed in signoff/pending with their reasons and best figures.

## Set-up and use

The project needs ngspice, yosys (with read_slang built in), Python 3 and the SKY130 kit under $PDK_ROOT, and the sign-off command `signoff`, which judges every row of the specification. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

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
