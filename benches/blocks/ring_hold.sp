* ==============================================================================
* ring_hold.sp : hold state after bursts that end at every phase
* ==============================================================================

.include benches/fixture.spice
.include spice/core.spice

.param code=16
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

* ------------------------------------------------------------------------------
* Device under test and its next stages
* ------------------------------------------------------------------------------
Xcore vdd 0 en en_b ring_en ring_en_b ibias c0 c1 c2 c3 c4 p1 n1 p2 n2 vr core

Xq1p q1 p1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.4 L=0.15 ad=0.41 as=0.41 pd=3.4 ps=3.4
Xq1n q1 p1 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.9 ps=3.9
Xq2p q2 n1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.4 L=0.15 ad=0.41 as=0.41 pd=3.4 ps=3.4
Xq2n q2 n1 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.9 ps=3.9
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
Iref  vdd ibias {ibias_ua*1u}
Ven   en_s  0 0
Venb  enb_s 0 {vdd}
Vc0   c0_s  0 {vdd*(1-bit0)}
Vc1   c1_s  0 {vdd*(1-bit1)}
Vc2   c2_s  0 {vdd*(1-bit2)}
Vc3   c3_s  0 {vdd*(1-bit3)}
Vc4   c4_s  0 {vdd*(1-bit4)}
Xien  en_s  en        vdd 0 bench_inv
Xienb enb_s en_b      vdd 0 bench_inv
Xic0  c0_s  c0        vdd 0 bench_inv
Xic1  c1_s  c1        vdd 0 bench_inv
Xic2  c2_s  c2        vdd 0 bench_inv
Xic3  c3_s  c3        vdd 0 bench_inv
Xic4  c4_s  c4        vdd 0 bench_inv

* eight bursts, each 40 ps longer than the one before, so together they end
* at every phase of one period; the steps stay on the 2 ps grid of the run,
* because off-grid edges stopped ngspice with a timestep error
Vre   re_s  0 pwl(0 {vdd} 2n {vdd} 2.1n 0 4n 0 4.1n {vdd} 14n {vdd} 14.1n 0 16.04n 0 16.14n {vdd} 26n {vdd} 26.1n 0 28.08n 0 28.18n {vdd} 38n {vdd} 38.1n 0 40.12n 0 40.22n {vdd} 50n {vdd} 50.1n 0 52.16n 0 52.26n {vdd} 62n {vdd} 62.1n 0 64.2n 0 64.3n {vdd} 74n {vdd} 74.1n 0 76.24n 0 76.34n {vdd} 86n {vdd} 86.1n 0 88.28n 0 88.38n {vdd})
Vreb  reb_s 0 pwl(0 0 2n 0 2.1n {vdd} 4n {vdd} 4.1n 0 14n 0 14.1n {vdd} 16.04n {vdd} 16.14n 0 26n 0 26.1n {vdd} 28.08n {vdd} 28.18n 0 38n 0 38.1n {vdd} 40.12n {vdd} 40.22n 0 50n 0 50.1n {vdd} 52.16n {vdd} 52.26n 0 62n 0 62.1n {vdd} 64.2n {vdd} 64.3n 0 74n 0 74.1n {vdd} 76.24n {vdd} 76.34n 0 86n 0 86.1n {vdd} 88.28n {vdd} 88.38n 0)
Xire  re_s  ring_en   vdd 0 bench_inv
Xireb reb_s ring_en_b vdd 0 bench_inv

* ------------------------------------------------------------------------------
* Rail and n1 at the end of each hold; n1 must sit on the rail
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(n1) v(vr)
tran 2p 98n

let worst_rail = 10
let worst_gap = 0
let k = 0
while k < 8
  let at = (13.8 + 12*k)*1e-9
  let rail = -10
  let node = -10
  meas tran rail find v(vr) at=$&at
  meas tran node find v(n1) at=$&at
  if rail < -9 or node < -9
    echo "ring_hold: no hold level after burst $&k"
    quit 1
  end
  let gap = abs(rail - node)
  echo "burst $&k hold_rail_v = $&rail n1_v = $&node"
  if rail < worst_rail
    let worst_rail = rail
  end
  if gap > worst_gap
    let worst_gap = gap
  end
  let k = k + 1
end
echo "hold_rail_min_v = $&worst_rail"
echo "hold_n1_gap_v = $&worst_gap"
.endc
.end
