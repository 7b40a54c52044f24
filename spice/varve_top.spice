* varve_top: core, probe mux, keeper, test buffer and control logic
.subckt varve_top vdd vss vref test_out trim0 trim1 trim2 trim3 trim4 trim5 probe_sel0 probe_sel1 test_en

xctrl vdd vss test_en probe_sel0 probe_sel1 trim0 trim1 trim2 trim3 trim4 trim5
+ sel0 sel1 sel2 sel_b0 sel_b1 sel_b2 en en_b hold_low hold_high
+ gate0 gate1 gate2 gate3 gate4 gate5 varve_ctrl

xcore vdd vss vref vctat vptat1 pg gate0 gate1 gate2 gate3 gate4 gate5 varve_core

* mux and keeper sit at the follower
xmux vdd vss vref vctat vptat1 inp sel0 sel_b0 sel1 sel_b1 sel2 sel_b2 varve_mux
xkeeper vdd vss pg inp hold_low hold_high varve_keeper
xbuffer vdd vss inp test_out test_out en en_b varve_buffer

* estimated wiring outside the core
* The long runs from the core to the follower carry the three probed nodes
* and pg, so that the follower input itself stays short.
cwire_inp inp vss 5f
cwire_vref_run vref vss 15f
cwire_vctat_run vctat vss 15f
cwire_vptat1_run vptat1 vss 15f
cwire_pg_run pg vss 15f
cwire_test_out test_out vss 60f
cwire_select0 sel0 vss 5f
cwire_select1 sel1 vss 5f
cwire_select2 sel2 vss 5f
.ends varve_top
