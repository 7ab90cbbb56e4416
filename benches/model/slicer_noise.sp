* crestwake model: input-referred noise of the input comparator by .noise, an estimate

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

* CLK is held high with both inputs at 0.9 V, and the operating point is the
* latch's balanced one, where the pair carries its evaluation current. The
* figure is the integrated noise across the latch over the low-frequency gain
* to it, which the regeneration pole limits in band.

VVDD vdd 0 {vdd}
VVSS vss 0 0
VINP inpsrc 0 dc 0.9 ac 1
RINP inpsrc inp 10k
VINN innsrc 0 0.9
RINN innsrc inn 10k
XDUT vdd vss vdd inp inn out cw_input_comparator

.control
op
let latch_split_mv = 1000 * abs(v(xdut.xp) - v(xdut.xq))
print latch_split_mv
ac dec 5 1k 10k
let gain_in = abs(v(xdut.xp) - v(xdut.xq))[0]
print gain_in
noise v(xdut.xp, xdut.xq) vinp dec 20 1 100g
let out_in = noise2.onoise_total
print out_in
.endc

.end
