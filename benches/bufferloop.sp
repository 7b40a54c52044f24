* varve_buffer follower loop gain and phase margin, loop broken at fb

* supply and logic levels
vsup vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
venb en_b_drive 0 0
renb en_b_drive en_b 1k
vs0 s0_drive 0 {vdd}
rs0 s0_drive s0 1k
vs0b s0b_drive 0 0
rs0b s0b_drive s0b 1k

* core nodes behind their own source impedance
vvref vref_src 0 0.75
rvref vref_src vref 10meg
cvref vref 0 10p
vvctat vctat_src 0 0.35
rvctat vctat_src vctat 10meg
cvctat vctat 0 0.3p
vvptat vptat_src 0 0.6
rvptat vptat_src vptat1 10meg
cvptat vptat1 0 5p

* keeper off, from one loop current on a copy of the core's pg diode
ipg pg 0 1.9n
xpg pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

xmux vdd 0 vref vctat vptat1 inp s0 s0b 0 vdd 0 vdd varve_mux
xkeeper vdd 0 pg inp 0 0 varve_keeper
xbuf vdd 0 inp fb out en en_b varve_buffer
cwire_inp inp 0 5f

* loop break
* The gate of the fb input draws no current, so a series voltage probe
* gives the loop gain without correction.
vprobe fb out dc 0 ac 1

* tester load
cl out 0 {cload}
rl out 0 1meg

.control
set num_threads=1

* operating point
op
let op_error = (v(out) - v(vref))*1000
echo "op_error_mv = $&op_error"

* loop gain
ac dec 40 0.01 100meg
let loop = -v(out)/v(fb)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac gain_db find loop_db at=0.01
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=unity_hz
let pm = 180 + phase_deg
echo "pm_deg = $&pm"
.endc
.end
