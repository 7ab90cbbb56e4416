* cw_window_comparator: StrongARM with a mirrored tail, self-timed precharge and SR hold latch

.subckt cw_window_comparator VDD VSS BIAS EN CLK INP INN OUT READY

* tail, mirrored from the core's bias gate and switched at its drain
* EN turns the pair on a microsecond ahead of CLK, so the charge its channels
* take from the inputs has settled before the strobe. With the switch at the
* drain, the mirror device's channel stays at ground while EN is low, and
* turning it on moves only the drain end of the channel and its overlap, which
* keeps the kick into BIAS small. A source switch kicked BIAS by 5.8 mV at tt.
* Ten of the core's units (w0.5 l1, 50 nA each): about 0.5 uA, so the
* comparator decides in under 100 ns at tt and well inside the strobe at ss.
XMS tail EN sink VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT sink BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* input pair, 16 um2 each for offset; 16 nA/um, gm/ID about 23, tt table
* Weak inversion keeps the charge that the pair takes from C1 near 5 fC.
XM1 p INP tail VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2 q INN tail VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* regenerative latch
XM3 xp xq p_latch VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 xq xp q_latch VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The pair's sources sit a gate-source voltage below the inputs, about 0.8 V
* at the top of the common-mode range, and the tail sinks only 0.5 uA, so
* through the pair the latch bottoms out near 0.8 V and its outputs dwell at
* the buffers' threshold. Once either latch node has fallen an hvt threshold
* the latch is detached from the pair and a second NMOS pair pulls it to
* ground. The pair's tail never moves, so nothing is kicked into the taps or
* into C1, which the other comparator may still be reading.
* switches at minimum length, well on until the detach; second pair sized as
* XM3 and XM4, since it only completes a decision that the first has begun
XI1 p_latch detach p VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2 q_latch detach q VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM11 xp xq pull VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 xq xp pull VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM13 pull evaluate pull_on VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM14 pull_on fire VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* decision detector, dynamic
* One small PMOS on each latch node keeps the load equal on both sides; a NAND
* with a ratioed pull-down loaded them unequally and gave 5 mV of offset at ff.
* hvt, so that it fires only once a latch node is 0.5 to 0.8 V down. With
* standard PMOS it fired at ff before the tap had recovered from the pair's
* kickback, and the offset at VDD - 0.4 V common mode was -5.9 mV.
XD1 fire xp VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD2 fire xq VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD3 fire evaluate_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD4 evaluate_b evaluate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD5 evaluate_b evaluate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD6 detach fire VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD7 detach fire VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* PMOS half of the latch
XM5 xp xq VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 xq xp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge, held on by the internal evaluate
XM7 xp evaluate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM8 xq evaluate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM9 p evaluate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM10 q evaluate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output buffers
Xbufp xp VSS VSS VDD VDD setp sky130_fd_sc_hd__inv_1
Xbufq xq VSS VSS VDD VDD setq sky130_fd_sc_hd__inv_1

* SR hold latch
Xnorq setq held_n VSS VSS VDD VDD OUT sky130_fd_sc_hd__nor2_1
Xnorn setp OUT VSS VSS VDD VDD held_n sky130_fd_sc_hd__nor2_1

* self-timed return
* READY is set once the hold latch has taken the decision, and held until the
* delayed CLK falls. It ends the evaluation about 1 ns later, so the pair hands
* its charge back to C1 before the core's reset of C1 starts rather than as
* the reset ends.
* An XOR of setp and setq cut the set pulse short while the latch was still
* flipping, so each set input is qualified by the latch side it has reached.
Xdone setp OUT setq held_n VSS VSS VDD VDD done sky130_fd_sc_hd__a22o_1

* about 1 ns from done to READY, so the set pulse reaches the rail before
* the precharge cuts it. Without it the set pulse was a runt whenever the
* result did not change, and in some mismatch samples of the testmode bench
* the simulated latch ended in the wrong state.
XDN1 done_b done VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP1 done_b done VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDN2 done_late done_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP2 done_late done_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* READY holds on a delayed copy of CLK, so that it cannot clear before the
* evaluate gate has seen CLK low; a second evaluation then would see C1
* already pulled to VDD.
Xclkdelay CLK VSS VSS VDD VDD clk_delay sky130_fd_sc_hd__buf_1
Xclkhold clk_delay VSS VSS VDD VDD clk_hold sky130_fd_sc_hd__buf_1
Xready READY clk_hold done_late VSS VSS VDD VDD READY sky130_fd_sc_hd__a21o_1
Xevaluate READY CLK VSS VSS VDD VDD evaluate sky130_fd_sc_hd__nor2b_1

.ends cw_window_comparator
