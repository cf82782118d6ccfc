* ==============================================================================
* ring_sweep.sp : core frequency over the codes, loaded
* ==============================================================================

.include benches/fixture.spice
.include spice/core.spice

.param code=0 iref={ibias_ua}
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
Xcore vdd 0 en en_b ring_en ring_en_b ibias c0 c1 c2 c3 c4 p1 n1 p2 n2 vr core

* ------------------------------------------------------------------------------
* Next stages: prescaler input pair and driver input inverters
* ------------------------------------------------------------------------------
Xq1p q1 p1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
Xq1n q1 p1 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.44 L=0.15 ad=0.42 as=0.42 pd=3.46 ps=3.46
Xq2p q2 n1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
Xq2n q2 n1 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.44 L=0.15 ad=0.42 as=0.42 pd=3.46 ps=3.46
Xb1p b1 p2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
Xb1n b1 p2 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
Xb2p b2 n2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
Xb2n b2 n2 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
Cq1 q1 0 10f
Cq2 q2 0 10f
Cb1 b1 0 30f
Cb2 b2 0 30f

* ------------------------------------------------------------------------------
* Supply, reference and inputs through inverters
* ------------------------------------------------------------------------------
Vdd   vdd 0 {vdd}
Iref  vdd ibias {iref*1u}
Ven   en_s  0 0
Venb  enb_s 0 {vdd}
Vre   re_s  0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0)
Vreb  reb_s 0 pwl(0 0 0.3n 0 0.4n {vdd})
Vc0   c0_s  0 {vdd*(1-bit0)}
Vc1   c1_s  0 {vdd*(1-bit1)}
Vc2   c2_s  0 {vdd*(1-bit2)}
Vc3   c3_s  0 {vdd*(1-bit3)}
Vc4   c4_s  0 {vdd*(1-bit4)}
Xien  en_s  en        vdd 0 bench_inv
Xienb enb_s en_b      vdd 0 bench_inv
Xire  re_s  ring_en   vdd 0 bench_inv
Xireb reb_s ring_en_b vdd 0 bench_inv
Xic0  c0_s  c0        vdd 0 bench_inv
Xic1  c1_s  c1        vdd 0 bench_inv
Xic2  c2_s  c2        vdd 0 bench_inv
Xic3  c3_s  c3        vdd 0 bench_inv
Xic4  c4_s  c4        vdd 0 bench_inv

* ------------------------------------------------------------------------------
* Sweep: ten cycles after 6 ns, again after 9 ns to show they have settled;
* the last point raises the reference sixfold, which leaves the ring unstarved
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(p2) v(n2) v(vr) v(xcore.xring.s1) @m.xcore.xring.xm10.msky130_fd_pr__pfet_01v8[vdsat]
foreach point 0 1 2 8 15 16 24 30 31 99
  if $point = 99
    alterparam code = 31
    alterparam iref = 60
  else
    alterparam code = $point
  end
  reset
  tran 2p 12n
  let first = -1
  let last = -1
  let again = -1
  let again_last = -1
  meas tran first when v(p2)=v(n2) rise=1 from=6n
  meas tran last when v(p2)=v(n2) rise=11 from=6n
  meas tran again when v(p2)=v(n2) rise=1 from=9n
  meas tran again_last when v(p2)=v(n2) rise=6 from=9n
  if first < 0 or last < 0 or again < 0 or again_last < 0
    echo "ring_sweep: no oscillation at point $point"
    quit 1
  end
  let f_ghz = 10/(last-first)/1e9
  let drift_pct = 100*(5/(again_last-again)/1e9/f_ghz - 1)
  meas tran rail avg v(vr) from=6n to=12n
  meas tran source avg v(xcore.xring.s1) from=6n to=12n
  meas tran saturation avg @m.xcore.xring.xm10.msky130_fd_pr__pfet_01v8[vdsat] from=6n to=12n
  let headroom_mv = 1000*(@vdd[dc] - source - abs(saturation))
  echo "point $point f_ghz = $&f_ghz drift_pct = $&drift_pct rail_v = $&rail headroom_mv = $&headroom_mv"
  destroy all
end
.endc
.end
