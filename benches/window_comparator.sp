* crestwake window comparator bench: trip point, decision time, kickback, idle current and hold

* Two comparators share the strobe and bias, one at 0.8 V common mode and one
* at VDD - 0.4 V. Each strobe follows the normal-mode timing: EN rises 1 us
* before CLK, CLK is high for 1 us and EN falls 1 us after it. INP climbs one
* step a strobe through a tap like the ladder's (about 150 kOhm and 0.25 pF).
* INN sits on 2 pF that is let go 0.3 us before EN rises and reconnected after
* EN falls, so the charge the pair takes from it stays there as it would on C1,
* and the trip point is taken against INN before EN rises. Two more strobes
* follow with INP well above INN, and in them INN is pulled to VDD as soon as
* both comparators are ready, as the core's reset of C1 does.
* The tails mirror from a gate held on its own capacitor, as in the core, and
* bias_kick_mv is read on the bias gate that the core's array shares.

.param cm_low=0.8 cm_high={vdd - 0.4}
.param step=1m start=-12m count=24
.param first=2u period=4u

.include ../spice/cw_window_comparator.spice

* supplies; the comparators have their own so that idle current is theirs alone
VVDD vdd 0 {vdd}
VVSS vss 0 0
VDUTLO vdd_lo 0 {vdd}
VDUTHI vdd_hi 0 {vdd}

* bias gate: the core's reference branch on 50 nA, with its 1 pF on the gate
IREF vdd bias 50n
XREFT bias bias ref_drain vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XREFU ref_drain bias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCBIAS bias vss sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1

* the tails' own gate, held as in the core: joined to the bias gate while EN
* and its delayed copy are low, and the comparators see EN through the delay
XENDLY en vss vss vdd vdd en_d sky130_fd_sc_hd__clkdlybuf4s50_1
XJOIN en en_d vss vss vss vdd vdd join sky130_fd_sc_hd__o21bai_1
XTB bias join tailbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCT tailbias vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* EN and CLK for count + 2 strobes, then idle
VEN ensrc 0 pulse(0 {vdd} {first} 0.2n 0.2n 2.9998u {period})
VCLK clksrc 0 pulse(0 {vdd} {first + 1u} 0.2n 0.2n 0.9998u {period})
VRUN runsrc 0 pwl(0 {vdd} {first + (count + 1.875) * period} {vdd} {first + (count + 1.875) * period + 0.2n} 0)
XENAND ensrc runsrc vss vss vdd vdd en sky130_fd_sc_hd__and2_1
XCLKAND clksrc runsrc vss vss vdd vdd clk sky130_fd_sc_hd__and2_1

* C1 stand-ins let go from 0.3 us before EN rises to 0.2 us after it falls;
* the track gates are w4: at w2 neither device conducts well near 0.87 V at
* ss, and at w16 the held levels at ff sat 5 to 12 mV off their sources
VHOLD holdsrc 0 pulse(0 {vdd} {first - 0.3u} 0.2n 0.2n 3.4998u {period})
XHOLD holdsrc vss vss vdd vdd hold sky130_fd_sc_hd__buf_1
XTRACK hold vss vss vdd vdd track sky130_fd_sc_hd__inv_1

* INP: strobe k sees start + k * step, the step landing 0.2 us after EN falls;
* the two hold strobes see +20 mV
BSTAIRLO stairlo 0 v = {cm_low} + (floor((time - {first} + 0.8u) / {period}) >= {count} ? 20m : {start} + {step} * floor((time - {first} + 0.8u) / {period}))
BSTAIRHI stairhi 0 v = {cm_high} + (floor((time - {first} + 0.8u) / {period}) >= {count} ? 20m : {start} + {step} * floor((time - {first} + 0.8u) / {period}))
VINNLO innsrclo 0 {cm_low}
VINNHI innsrchi 0 {cm_high}

* INN pulled to VDD in the hold strobes once both are ready, by a PMOS like the core's reset
VREQ reqsrc 0 pwl(0 0 {first + count * period + 0.5u} 0 {first + count * period + 0.5002u} {vdd} {first + (count + 1) * period + 2.5u} {vdd} {first + (count + 1) * period + 2.5002u} 0)
XREQ reqsrc vss vss vdd vdd req sky130_fd_sc_hd__buf_1
XPULLN req ready_lo ready_hi vss vss vdd vdd pull_n sky130_fd_sc_hd__nand3_1
XPULLLO inn_lo pull_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5 ad=0.16 as=0.16 pd=1.68 ps=1.68
XPULLHI inn_hi pull_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5 ad=0.16 as=0.16 pd=1.68 ps=1.68

* low common mode: tap, and C1 stand-in behind its switch
XRPL1 stairlo pl1 vss sky130_fd_pr__res_high_po w=0.35 l=8.7
XRPL2 pl1 pl2 vss sky130_fd_pr__res_high_po w=0.35 l=8.7
XRPL3 pl2 pl3 vss sky130_fd_pr__res_high_po w=0.35 l=8.7
XRPL4 pl3 pl4 vss sky130_fd_pr__res_high_po w=0.35 l=8.7
XRPL5 pl4 pl5 vss sky130_fd_pr__res_high_po w=0.35 l=8.7
XRPL6 pl5 pl6 vss sky130_fd_pr__res_high_po w=0.35 l=8.7
XRPL7 pl6 pl7 vss sky130_fd_pr__res_high_po w=0.35 l=8.7
XRPL8 pl7 pl8 vss sky130_fd_pr__res_high_po w=0.35 l=8.7
XRPL9 pl8 pl9 vss sky130_fd_pr__res_high_po w=0.35 l=8.7
XRPL10 pl9 pl10 vss sky130_fd_pr__res_high_po w=0.35 l=8.7
XRPL11 pl10 pl11 vss sky130_fd_pr__res_high_po w=0.35 l=8.7
XRPL12 pl11 pl12 vss sky130_fd_pr__res_high_po w=0.35 l=8.7
XRPL13 pl12 pl13 vss sky130_fd_pr__res_high_po w=0.35 l=8.7
XRPL14 pl13 pl14 vss sky130_fd_pr__res_high_po w=0.35 l=8.7
XRPL15 pl14 pl15 vss sky130_fd_pr__res_high_po w=0.35 l=8.7
XRPL16 pl15 inp_lo vss sky130_fd_pr__res_high_po w=0.35 l=8.7
XCPL inp_lo vdd sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18

XRNL innsrclo nl vss sky130_fd_pr__res_high_po w=0.35 l=8.7
XTNL nl track inn_lo vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTPL nl hold inn_lo vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCNL1 inn_lo vdd sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCNL2 inn_lo vdd sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* high common mode: tap, and C1 stand-in behind its switch
XRPH1 stairhi ph1 vss sky130_fd_pr__res_high_po w=0.35 l=8.7
XRPH2 ph1 ph2 vss sky130_fd_pr__res_high_po w=0.35 l=8.7
XRPH3 ph2 ph3 vss sky130_fd_pr__res_high_po w=0.35 l=8.7
XRPH4 ph3 ph4 vss sky130_fd_pr__res_high_po w=0.35 l=8.7
XRPH5 ph4 ph5 vss sky130_fd_pr__res_high_po w=0.35 l=8.7
XRPH6 ph5 ph6 vss sky130_fd_pr__res_high_po w=0.35 l=8.7
XRPH7 ph6 ph7 vss sky130_fd_pr__res_high_po w=0.35 l=8.7
XRPH8 ph7 ph8 vss sky130_fd_pr__res_high_po w=0.35 l=8.7
XRPH9 ph8 ph9 vss sky130_fd_pr__res_high_po w=0.35 l=8.7
XRPH10 ph9 ph10 vss sky130_fd_pr__res_high_po w=0.35 l=8.7
XRPH11 ph10 ph11 vss sky130_fd_pr__res_high_po w=0.35 l=8.7
XRPH12 ph11 ph12 vss sky130_fd_pr__res_high_po w=0.35 l=8.7
XRPH13 ph12 ph13 vss sky130_fd_pr__res_high_po w=0.35 l=8.7
XRPH14 ph13 ph14 vss sky130_fd_pr__res_high_po w=0.35 l=8.7
XRPH15 ph14 ph15 vss sky130_fd_pr__res_high_po w=0.35 l=8.7
XRPH16 ph15 inp_hi vss sky130_fd_pr__res_high_po w=0.35 l=8.7
XCPH inp_hi vdd sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18

XRNH innsrchi nh vss sky130_fd_pr__res_high_po w=0.35 l=8.7
XTNH nh track inn_hi vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTPH nh hold inn_hi vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCNH1 inn_hi vdd sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCNH2 inn_hi vdd sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* comparators and their loads (READY goes into the core's reset gate)
XLO vdd_lo vss tailbias en_d clk inp_lo inn_lo out_lo ready_lo cw_window_comparator
XHI vdd_hi vss tailbias en_d clk inp_hi inn_hi out_hi ready_hi cw_window_comparator
XOUTLO out_lo vss vss vdd vdd out_lo_b sky130_fd_sc_hd__inv_1
XOUTHI out_hi vss vss vdd vdd out_hi_b sky130_fd_sc_hd__inv_1

.save v(en) v(clk) v(bias) v(inp_lo) v(inn_lo) v(inp_hi) v(inn_hi) v(out_lo) v(out_hi) v(ready_lo) v(ready_hi) i(VDUTLO) i(VDUTHI) v(vdd)

.tran 1n {first + (count + 2) * period + 10u}

.control
set num_threads=1
run
linearize
let vh = 0.5 * v(vdd)[0]
let dt = time[1] - time[0]
let first = 2e-6
let period = 4e-6
let count = 24
let step = 1e-3
let broken = 0

* strobes nearest 1 mV of overdrive either side of the trip point
let reach = ceil(1e-3 / step - 0.5)

foreach side lo hi
* trip point: first strobe held high, against the one before it, with INP
* just before CLK rises and INN just before EN rises
  let found = -1
  let k = 0
  while k < count
    let n_in = floor((first + k * period + 0.95e-6) / dt)
    let n_en = floor((first + k * period - 0.05e-6) / dt)
    let n_out = floor((first + k * period + 2.5e-6) / dt)
    let d_now = v(inp_$side)[n_in] - v(inn_$side)[n_en]
    if v(out_$side)[n_out] > vh
      let found = k
      break
    end
    let d_before = d_now
    let k = k + 1
  end
  if found < 1
    echo "$side comparator: no trip inside the staircase"
    let broken = 1
  else
    let offset_{$side} = 500 * (d_now + d_before)
    let shift_{$side} = 1000 * (v(inn_$side)[n_in] - v(inn_$side)[n_en])

*   decision times at 1 mV overdrive, from CLK to READY
    let t_decide_{$side} = 0
    foreach strobe 1 2
      if $strobe = 1
        let j = found + reach
      else
        let j = found - 1 - reach
      end
      if j < 0 | j >= count
        echo "$side comparator: 1 mV overdrive lies outside the staircase"
        let broken = 1
      else
        let t_a = first + j * period + 0.5e-6
        let n_a = floor(t_a / dt)
        let n_b = n_a + floor(1e-6 / dt)
        let t_clk = t_a + dt * length(time[n_a,n_b]) * mean(v(clk)[n_a,n_b] lt vh)
        let t_b = first + j * period + 0.9e-6
        let n_a = floor(t_b / dt)
        let n_b = floor((t_b + 1.08e-6) / dt)
        let low = mean(v(ready_$side)[n_a,n_b] lt vh)
        if low > 0.999
          echo "$side comparator: no decision in strobe $&j"
          let broken = 1
        end
        let t_ready = t_b + dt * length(time[n_a,n_b]) * low
        let t_decide_{$side} = max(t_decide_{$side}, 1e9 * (t_ready - t_clk))
      end
    end

*   kick on the tap from CLK rise to READY, and on the bias gate over the strobe
    let t_a = first + found * period + 0.5e-6
    let n_a = floor(t_a / dt)
    let n_b = n_a + floor(1e-6 / dt)
    let n_clk = n_a + length(time[n_a,n_b]) * mean(v(clk)[n_a,n_b] lt vh)
    let n_b = floor((first + found * period + 1.98e-6) / dt)
    let n_ready = n_clk + length(time[n_clk,n_b]) * mean(v(ready_$side)[n_clk,n_b] lt vh)
    let kick_p_{$side} = 1000 * vecmax(abs(v(inp_$side)[n_clk,n_ready] - v(inp_$side)[n_clk - 5]))
    let kick_n_{$side} = 1000 * vecmax(abs(v(inn_$side)[n_clk,n_ready] - v(inn_$side)[n_clk - 5]))
    let n_a = floor((first + found * period - 0.05e-6) / dt)
    let n_b = floor((first + found * period + 3.5e-6) / dt)
    let kick_b_{$side} = 1000 * vecmax(abs(v(bias)[n_a,n_b] - v(bias)[n_a]))
  end

* hold: OUT must stay high while INN is pulled to VDD, in both hold strobes
  let flips_{$side} = 0
  let k = count
  while k < count + 2
    let t_b = first + k * period + 0.9e-6
    let n_a = floor(t_b / dt)
    let n_b = floor((t_b + 1.08e-6) / dt)
    let low = mean(v(ready_$side)[n_a,n_b] lt vh)
    let n_ready = n_a + length(time[n_a,n_b]) * low + 5
    let n_end = floor((first + k * period + 3.9e-6) / dt)
    let n_in = floor((first + k * period + 0.95e-6) / dt)
    let pulled = vecmax(v(inn_$side)[n_ready,n_end]) - v(inn_$side)[n_in]
    if low > 0.999 | pulled < 0.2
      echo "$side comparator: hold strobe $&k did not run (no decision or INN not pulled)"
      let broken = 1
    else
      if vecmin(v(out_$side)[n_ready,n_end]) < vh
        let flips_{$side} = flips_{$side} + 1
      end
    end
    let k = k + 1
  end
end

* idle current over the last 5 us, EN low
let n_b = length(time) - 1
let n_a = n_b - floor(5e-6 / dt)
let i_idle_na = -1e9 * min(mean(i(VDUTLO)[n_a,n_b]), mean(i(VDUTHI)[n_a,n_b]))

if broken = 0
  let offset_low_mv = offset_lo
  let offset_high_mv = offset_hi
  let t_decide_ns = max(t_decide_lo, t_decide_hi)
  let kickback_mv = max(kick_p_lo, kick_p_hi)
  let kickback_inn_mv = max(kick_n_lo, kick_n_hi)
  let bias_kick_mv = max(kick_b_lo, kick_b_hi)
  let c1_shift_low_mv = shift_lo
  let c1_shift_high_mv = shift_hi
  let out_flips = flips_lo + flips_hi
  print offset_low_mv offset_high_mv t_decide_ns kickback_mv kickback_inn_mv c1_shift_low_mv c1_shift_high_mv bias_kick_mv out_flips
end
print i_idle_na
.endc

.end
