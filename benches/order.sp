* order of the keeper and the mux gates on every edge of test_en and probe_sel
* the routed logic with its wire capacitance
.include build/flow/varve_ctrl.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1

* bias: pg from one loop current, VCTAT from a copy of MN2 on it
ibias pg 0 1.9n
xpg pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xctat_source vctat pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xctat_diode vctat vctat 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
cvctat vctat 0 0.7p

* VREF and VPTAT1 behind their own source impedance, at the low ends of their
* ranges, where an nMOS side starts to conduct earliest
vvref vref_src 0 0.65
rvref vref_src vref 10meg
cvref vref 0 10p
vvptat vptat_src 0 0.55
rvptat vptat_src vptat1 10meg
cvptat vptat1 0 3.2p

* pins, 1 ns edges through 1 kOhm, 0.1 ns for the gaps
* Events every 50 ns from 50 ns: entry on probe 0, the six changes between
* probes 0, 1 and 2 (the two bits of a change switch together), exit by probe 3,
* entry and exit by probe_sel, exit by test_en, then entries and exits by test_en
* on probes 1, 2 and 0, and test_en with probe 3, which must leave every gate off.
* From 1.3 us, gaps on probe 1: test_en drops for 0.6, 2 and 5 ns and twice for
* 2 ns 20 ns apart, then a change to probe 2 that passes probe 0 for 0.5 ns,
* probe_sel 2, 3, 2 within 1 ns, and exit. A gap shorter than the chain must
* not let the keeper in while the gate closes again behind it.
vtest test_drive 0 pwl(0 0 50n 0 51n {vdd} 600n {vdd} 601n 0
+ 700n 0 701n {vdd} 750n {vdd} 751n 0 850n 0 851n {vdd} 900n {vdd} 901n 0
+ 1000n 0 1001n {vdd} 1050n {vdd} 1051n 0 1150n 0 1151n {vdd} 1200n {vdd} 1201n 0
+ 1300n 0 1301n {vdd} 1350n {vdd} 1350.1n 0 1350.6n 0 1350.7n {vdd}
+ 1400n {vdd} 1400.1n 0 1402n 0 1402.1n {vdd} 1450n {vdd} 1450.1n 0 1455n 0 1455.1n {vdd}
+ 1500n {vdd} 1500.1n 0 1502n 0 1502.1n {vdd} 1520n {vdd} 1520.1n 0 1522n 0 1522.1n {vdd}
+ 1670n {vdd} 1671n 0)
vsel0 sel0_drive 0 pwl(0 0 100n 0 101n {vdd} 150n {vdd} 151n 0 200n 0 201n {vdd}
+ 250n {vdd} 251n 0 400n 0 401n {vdd} 550n {vdd} 551n 0 650n 0 651n {vdd}
+ 800n {vdd} 801n 0 1100n 0 1101n {vdd} 1570n {vdd} 1570.1n 0
+ 1620n 0 1620.1n {vdd} 1621n {vdd} 1621.1n 0)
vsel1 sel1_drive 0 pwl(0 0 150n 0 151n {vdd} 200n {vdd} 201n 0 300n 0 301n {vdd}
+ 350n {vdd} 351n 0 400n 0 401n {vdd} 450n {vdd} 451n 0 500n 0 501n {vdd}
+ 650n {vdd} 651n 0 800n 0 801n {vdd} 950n {vdd} 951n 0 1100n 0 1101n {vdd}
+ 1250n {vdd} 1251n 0 1570.5n 0 1570.6n {vdd})
rtest test_drive test_en 1k
rprobe0 sel0_drive probe_sel0 1k
rprobe1 sel1_drive probe_sel1 1k
vlow pin_low 0 0

xctrl vdd 0 test_en probe_sel0 probe_sel1 pin_low pin_low pin_low pin_low pin_low pin_low
+ sel0 sel1 sel2 sel_b0 sel_b1 sel_b2 en en_b hold_low hold_high
+ gate0 gate1 gate2 gate3 gate4 gate5 varve_ctrl
xmux vdd 0 vref vctat vptat1 inp sel0 sel_b0 sel1 sel_b1 sel2 sel_b2 varve_mux
xkeeper vdd 0 pg inp hold_low hold_high varve_keeper
xbuffer vdd 0 inp out out en en_b varve_buffer

* wiring as in varve_top
cwire_inp inp 0 5f
cwire_select0 sel0 0 5f
cwire_select1 sel1 0 5f
cwire_select2 sel2 0 5f

* tester load
ctester out 0 100p
rtester out 0 1meg

* A switch counts as conducting while its gate is more than its threshold less
* 0.2 V past its source (the lower terminal of an nMOS, the upper of a pMOS). The
* threshold is the kit model's vth at each time point, with body effect. At 0.2 V
* below threshold the channel carries about two decades less than at threshold,
* so the figures lean towards finding an overlap.
.save v(hold_low) v(hold_high) v(sel0) v(sel1) v(sel2) v(sel_b0) v(sel_b1) v(sel_b2)
.save v(inp) v(xkeeper.low) v(xkeeper.high) v(vref) v(vctat) v(vptat1)
.save @m.xkeeper.xkwl.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xkeeper.xkwh.msky130_fd_pr__nfet_01v8_lvt[vth]
.save @m.xmux.xn0.msky130_fd_pr__nfet_01v8_lvt[vth]
.save @m.xmux.xn1.msky130_fd_pr__nfet_01v8_lvt[vth]
.save @m.xmux.xn2.msky130_fd_pr__nfet_01v8_lvt[vth]
.save @m.xmux.xp0.msky130_fd_pr__pfet_01v8[vth]
.save @m.xmux.xp1.msky130_fd_pr__pfet_01v8[vth]
.save @m.xmux.xp2.msky130_fd_pr__pfet_01v8[vth]

.control
set num_threads=1
tran 10p 1.72u 0 50p

* overdrive of each switch, positive while it conducts
let slack = 0.2
let low = (v(xkeeper.low) + v(inp) - abs(v(xkeeper.low) - v(inp))) / 2
let keeper_low = v(hold_low) - low - @m.xkeeper.xkwl.msky130_fd_pr__nfet_01v8_lvt[vth] + slack
let low = (v(xkeeper.high) + v(inp) - abs(v(xkeeper.high) - v(inp))) / 2
let keeper_high = v(hold_high) - low - @m.xkeeper.xkwh.msky130_fd_pr__nfet_01v8_lvt[vth] + slack
let keeper = (keeper_low + keeper_high + abs(keeper_low - keeper_high)) / 2
let low = (v(vref) + v(inp) - abs(v(vref) - v(inp))) / 2
let high = (v(vref) + v(inp) + abs(v(vref) - v(inp))) / 2
let n0 = v(sel0) - low - @m.xmux.xn0.msky130_fd_pr__nfet_01v8_lvt[vth] + slack
let p0 = high - v(sel_b0) - @m.xmux.xp0.msky130_fd_pr__pfet_01v8[vth] + slack
let low = (v(vctat) + v(inp) - abs(v(vctat) - v(inp))) / 2
let high = (v(vctat) + v(inp) + abs(v(vctat) - v(inp))) / 2
let n1 = v(sel1) - low - @m.xmux.xn1.msky130_fd_pr__nfet_01v8_lvt[vth] + slack
let p1 = high - v(sel_b1) - @m.xmux.xp1.msky130_fd_pr__pfet_01v8[vth] + slack
let low = (v(vptat1) + v(inp) - abs(v(vptat1) - v(inp))) / 2
let high = (v(vptat1) + v(inp) + abs(v(vptat1) - v(inp))) / 2
let n2 = v(sel2) - low - @m.xmux.xn2.msky130_fd_pr__nfet_01v8_lvt[vth] + slack
let p2 = high - v(sel_b2) - @m.xmux.xp2.msky130_fd_pr__pfet_01v8[vth] + slack
let gate0 = (n0 + p0 + abs(n0 - p0)) / 2
let gate1 = (n1 + p1 + abs(n1 - p1)) / 2
let gate2 = (n2 + p2 + abs(n2 - p2)) / 2
let any_gate = (gate0 + gate1 + abs(gate0 - gate1)) / 2
let any_gate = (any_gate + gate2 + abs(any_gate - gate2)) / 2

* time during which the keeper and a gate, two gates, or the two keeper
* switches conduct together
let keeper_on = keeper gt 0
let together = keeper_on * (any_gate gt 0)
let pairs = (gate0 gt 0) * (gate1 gt 0) + (gate0 gt 0) * (gate2 gt 0) + (gate1 gt 0) * (gate2 gt 0)
let pairs = pairs + (keeper_low gt 0) * (keeper_high gt 0)
meas tran keeper_overlap integ together from=0 to=1.72u
meas tran pair_overlap integ pairs from=0 to=1.72u
let keeper_overlap_ns = keeper_overlap * 1e9
let pair_overlap_ns = pair_overlap * 1e9
echo "keeper_overlap_ns = $&keeper_overlap_ns"
echo "pair_overlap_ns = $&pair_overlap_ns"

* margins
* Each gate edge is held against the keeper's last turn-off before it or its
* first turn-on after it, so a short extra pulse on hold, which only ever turns
* the keeper off, is not taken for an edge. A gap may or may not open the gate
* at a given corner, so the edges are counted first.
let gate_on_now = any_gate gt 0
let last = length(gate_on_now) - 1
let before = last - 1
let closes = mean(gate_on_now[1,$&last] gt gate_on_now[0,$&before]) * last
let opens = mean(gate_on_now[0,$&before] gt gate_on_now[1,$&last]) * last
echo "gate closes $&closes times and opens $&opens times"
let margin_ns = 1e3
let edge = 1
while edge <= closes
  meas tran gate_on when any_gate=0 rise=$&edge
  meas tran keeper_off when keeper=0 fall=last from=0 to=$&gate_on
  let entry_ns = (gate_on - keeper_off) * 1e9
  echo "close $&edge at $&gate_on s, $&entry_ns ns after the keeper"
  if entry_ns < margin_ns
    let margin_ns = entry_ns
  end
  unlet gate_on keeper_off
  let edge = edge + 1
end
let edge = 1
while edge <= opens
  meas tran gate_off when any_gate=0 fall=$&edge
  meas tran keeper_back when keeper=0 rise=1 from=$&gate_off
  let exit_ns = (keeper_back - gate_off) * 1e9
  echo "open $&edge at $&gate_off s, $&exit_ns ns before the keeper"
  if exit_ns < margin_ns
    let margin_ns = exit_ns
  end
  unlet gate_off keeper_back
  let edge = edge + 1
end
echo "order_margin_ns = $&margin_ns"
.endc
.end
