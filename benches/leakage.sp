* varve_mux and varve_buffer with the test path off, leakage out of each probed node

* A picoampere reading needs gmin well below the default 1e-12 S, which alone
* would put about 0.5 pA on each node.
.option gmin=1e-15

* supply and logic levels, enable and every select low, keeper on
vsup vdd 0 {vdd}
ven en_drive 0 0
ren en_drive en 1k
venb en_b_drive 0 {vdd}
renb en_b_drive en_b 1k
vsel_low sel_low_drive 0 0
rsel_low sel_low_drive sel_low 1k
vsel_high sel_high_drive 0 {vdd}
rsel_high sel_high_drive sel_high 1k
vhold_low hold_low_drive 0 {vdd}
rhold_low hold_low_drive hold_low 1k
vhold_high hold_high_drive 0 0
rhold_high hold_high_drive hold_high 1k

* core nodes at their fast-corner levels, current into the mux sensed
vvref vref_src 0 0.75
rvref vref_src vref 10meg
cvref vref 0 10p
vsense_ref vref vref_mux 0
vvctat vctat_src 0 0.25
rvctat vctat_src vctat 10meg
cvctat vctat 0 0.3p
vsense_ctat vctat vctat_mux 0
vvptat vptat_src 0 0.55
rvptat vptat_src vptat1 10meg
cvptat vptat1 0 5p
vsense_ptat vptat1 vptat1_mux 0

* keeper on, from one loop current on a copy of the core's pg diode
ipg pg 0 1.9n
xpg pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

xmux vdd 0 vref_mux vctat_mux vptat1_mux inp sel_low sel_high sel_low sel_high sel_low sel_high varve_mux
xkeeper vdd 0 pg inp hold_low hold_high varve_keeper
xbuf vdd 0 inp out out en en_b varve_buffer
cwire_inp inp 0 5f

* tester load
cl out 0 100p
rl out 0 1meg

.control
set num_threads=1

* settled leakage, inp held at the keeper's low level and then at its high one
let leak_vref = 0
let leak_vctat = 0
let leak_vptat1 = 0
let level = 1
while level <= 2
  if level eq 2
    let logic_high = v(vdd)[0]
    alter vhold_low dc = 0
    alter vhold_high dc = $&logic_high
  end
  tran 10u 10m
  meas tran current_vref avg i(vsense_ref) from=9m to=10m
  meas tran current_vctat avg i(vsense_ctat) from=9m to=10m
  meas tran current_vptat1 avg i(vsense_ptat) from=9m to=10m
  meas tran inp_v find v(inp) at=10m
  echo "keeper level $&level: inp at $&inp_v V"
  if abs(current_vref)*1e12 > leak_vref
    let leak_vref = abs(current_vref)*1e12
  end
  if abs(current_vctat)*1e12 > leak_vctat
    let leak_vctat = abs(current_vctat)*1e12
  end
  if abs(current_vptat1)*1e12 > leak_vptat1
    let leak_vptat1 = abs(current_vptat1)*1e12
  end
  unlet current_vref current_vctat current_vptat1 inp_v
  let level = level + 1
end
echo "vref_pa = $&leak_vref"
echo "vctat_pa = $&leak_vctat"
echo "vptat1_pa = $&leak_vptat1"
.endc
.end
