* varve_top: core, probe mux, test buffer and control logic
.subckt varve_top vdd vss vref test_out trim0 trim1 trim2 trim3 trim4 trim5 probe_sel0 probe_sel1 test_en

xctrl vdd vss test_en probe_sel0 probe_sel1 trim0 trim1 trim2 trim3 trim4 trim5
+ sel0 sel1 sel2 sel_b0 sel_b1 sel_b2 en en_b
+ gate0 gate1 gate2 gate3 gate4 gate5 varve_ctrl

xcore vdd vss vref vctat vptat1 pg gate0 gate1 gate2 gate3 gate4 gate5 varve_core

xmux vdd vss vref vctat vptat1 probe sel0 sel_b0 sel1 sel_b1 sel2 sel_b2 varve_mux

xbuffer vdd vss probe test_out test_out en en_b varve_buffer

* estimated wiring outside the core
cwire_probe probe vss 20f
cwire_test_out test_out vss 60f
cwire_select0 sel0 vss 5f
cwire_select1 sel1 vss 5f
cwire_select2 sel2 vss 5f
.ends varve_top
