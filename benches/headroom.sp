* varve stages headroom at codes 0, 32 and 63
* abstol of 1 fA, because the default 1 pA accepts a false operating point of the core
* against its nanoampere branches
.option gmin=1e-15 abstol=1e-15

* supply, 10 us ramp
Vdd vdd 0 pwl(0 0 10u {vdd})
Btk tk 0 v=temper+273.15

* bias loop and start-up, loop closed as in varve_core
Xbias vdd 0 vctat vctat pg pc ng nc varve_bias
Xstart vdd 0 vctat ng nc varve_startup

* trim code, logic levels through the control block's output resistance
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vb5 b5 0 1
Bt0 t0d 0 v=v(b0)*v(vdd)
Bt1 t1d 0 v=v(b1)*v(vdd)
Bt2 t2d 0 v=v(b2)*v(vdd)
Bt3 t3d 0 v=v(b3)*v(vdd)
Bt4 t4d 0 v=v(b4)*v(vdd)
Bt5 t5d 0 v=v(b5)*v(vdd)
Rt0 t0d t0 1k
Rt1 t1d t1 1k
Rt2 t2d t2 1k
Rt3 t3d t3 1k
Rt4 t4d t4 1k
Rt5 t5d t5 1k

.include $ROOT/spice/varve_bias.spice
.include $ROOT/spice/varve_startup.spice
.include $ROOT/spice/varve_pstage.spice
.include $ROOT/spice/varve_trim.spice
.include $ROOT/spice/varve_nstage.spice

* stages, each fb tied to its out as in varve_core
XS1 vdd 0 vctat vptat1 vptat1 pg ng nc varve_pstage
XS2 vdd 0 vptat1 vref vref pg pc ng t0 t1 t2 t3 t4 t5 varve_nstage

* loads: the vref MIM and the test path, off
XCref vref 0 sky130_fd_pr__cap_mim_m3_1 w=71 l=71
XM vdd 0 vref vctat vptat1 muxout 0 vdd 0 vdd 0 vdd varve_mux
XF vdd 0 muxout pin pin 0 vdd varve_buffer


.control
set num_threads=1
let worst = 1
let d3min = 1
let d4min = 1
foreach c 0 32 63
  let bit = 0
  let rest = $c
  while bit < 6
    let b = rest - 2*floor(rest/2)
    alter vb$&bit dc = $&b
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  tran 20u 8m
  let n = length(time) - 1
  let vt4 = 4*8.617e-5*tk[n]

  * every saturated device of both stages, VDS (or VSD) at the end of the run
  let m = vector(37)
  let m[0] = vdd[n] - xs1.tail[n]
  let m[1] = xs1.tail[n] - xs1.s1[n]
  let m[2] = xs1.tail[n] - xs1.s2[n]
  let m[3] = xs1.s1[n] - xs1.m1[n]
  let m[4] = xs1.s2[n] - vptat1[n]
  let m[5] = vdd[n] - xs1.g3[n]
  let m[6] = vdd[n] - xs1.g4[n]
  let m[7] = xs1.m1x[n]
  let m[8] = xs1.m2x[n]
  let m[9] = xs1.m1[n] - xs1.m1x[n]
  let m[10] = vptat1[n] - xs1.m2x[n]
  let m[11] = xs1.m3x[n]
  let m[12] = xs1.m4x[n]
  let m[13] = xs1.g3[n] - xs1.m3x[n]
  let m[14] = xs1.g4[n] - xs1.m4x[n]
  let m[15] = xs2.tail[n]
  let m[16] = xs2.s1[n] - xs2.tail[n]
  let m[17] = xs2.s2[n] - xs2.tail[n]
  let m[18] = xs2.d1[n] - xs2.s1[n]
  let m[34] = xs2.m1[n] - xs2.d1[n]
  let m[19] = vref[n] - xs2.s2[n]
  let m[20] = xs2.p5[n]
  let m[21] = xs2.p6[n]
  let m[22] = vdd[n] - xs2.g3[n]
  let m[23] = vdd[n] - xs2.g4[n]
  let m[24] = xs2.g3[n]
  let m[25] = xs2.g4[n]
  let m[26] = vdd[n] - xs2.m1x[n]
  let m[27] = vdd[n] - xs2.m2x[n]
  let m[28] = xs2.m1x[n] - xs2.m1[n]
  let m[29] = xs2.m2x[n] - vref[n]
  let m[30] = vdd[n] - xs2.m3x[n]
  let m[31] = vdd[n] - xs2.m4x[n]
  let m[32] = xs2.m3x[n] - xs2.p5[n]
  let m[33] = xs2.m4x[n] - xs2.p6[n]
  let m[35] = vdd[n] - xs2.mkx[n]
  let m[36] = xs2.mkx[n] - xs2.clamp[n]

  let low = vecmin(m) - vt4
  let d3 = m[16]
  let d4 = m[17]
  let lowmv = 1000*low
  let vrefn = vref[n]
  let d3mv = 1000*d3
  echo code $c: margin $&lowmv mV, VDS(D3) $&d3mv mV, vref $&vrefn V
  if low < worst
    let worst = low
  end
  if d3 < d3min
    let d3min = d3
  end
  if d4 < d4min
    let d4min = d4
  end
end

let margin_mv = 1000*worst
let d3_mv = 1000*d3min
let d4_mv = 1000*d4min
echo margin_mv = $&margin_mv
echo stage2_d3_vds_mv = $&d3_mv
echo stage2_d4_vds_mv = $&d4_mv
.endc
.end
