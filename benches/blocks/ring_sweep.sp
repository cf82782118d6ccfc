* ring_sweep.sp : ring and starving mirror swept in current
* ==============================================================================

.param iref=10
.param wire=15f

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
Xdac vdd 0 en en_b ibias 0 0 0 0 0 pbias dac
Xring vdd 0 en_b ring_en ring_en_b pbias p1 n1 p2 n2 vr ring

* ------------------------------------------------------------------------------
* Next stages: prescaler input pair and driver buffers
* ------------------------------------------------------------------------------
Xq1p q1 p1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
Xq1n q1 p1 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
Xq2p q2 n1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
Xq2n q2 n1 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
Xb1p b1 p2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
Xb1n b1 p2 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
Xb2p b2 n2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
Xb2n b2 n2 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
Cq1 q1 0 10f
Cq2 q2 0 10f
Cb1 b1 0 30f
Cb2 b2 0 30f

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
Vdd vdd 0 {vdd}
Iref 0 ibias {iref*1u}
Ven en 0 {vdd}
Venb en_b 0 0
Vre ring_en 0 pwl(0 0 0.3n 0 0.4n {vdd})
Vreb ring_en_b 0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0)

.control
set num_threads=1
foreach ir 6 8 10 12 14 17 20 24
  alterparam iref = $ir
  reset
  tran 2p 12n
  meas tran t1 when v(p2)=v(n2) cross=16
  meas tran t2 when v(p2)=v(n2) cross=36
  let f = 10/(t2-t1)/1e9
  meas tran iring avg i(Vdd) from=6n to=12n
  meas tran vpb avg v(pbias) from=6n to=12n
  let idac = $ir*0.375*32
  echo "point iref_ua = $ir idac_ua = $&idac f_ghz = $&f iring_ma = $&iring vpb = $&vpb"
end
.endc
.end
