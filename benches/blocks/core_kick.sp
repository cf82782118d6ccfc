* ==============================================================================
* core_kick.sp : starving-gate kick at enable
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

* ring held from the operating point, enabled at 2 ns and left running
Vre   re_s  0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
Vreb  reb_s 0 pwl(0 0 2n 0 2.1n {vdd})
Xire  re_s  ring_en   vdd 0 bench_inv
Xireb reb_s ring_en_b vdd 0 bench_inv

* ------------------------------------------------------------------------------
* Gate step, and ten cycles 5 ns after enable against the settled ring
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(p2) v(n2) v(ring_en) v(xcore.pbias)
tran 2p 152n

let edge = -1
let gate_before = -1
meas tran edge when v(ring_en)=0.9 rise=1
meas tran gate_before find v(xcore.pbias) at=1.9n
if edge < 0 or gate_before < 0
  echo "core_kick: no enable edge or gate level"
  quit 1
end
let step_at = edge + 2e-9
let early_at = edge + 5e-9
let gate_after = -1
let early_first = -1
let early_last = -1
let late_first = -1
let late_last = -1
meas tran gate_after find v(xcore.pbias) at=$&step_at
meas tran early_first when v(p2)=v(n2) rise=1 from=$&early_at
meas tran early_last when v(p2)=v(n2) rise=11 from=$&early_at
meas tran late_first when v(p2)=v(n2) rise=1 from=140n
meas tran late_last when v(p2)=v(n2) rise=41 from=140n
if gate_after < 0 or early_first < 0 or early_last < 0 or late_first < 0 or late_last < 0
  echo "core_kick: a measurement has no value"
  quit 1
end
let kick_mv = 1000*(gate_after - gate_before)
let early_ghz = 10/(early_last - early_first)/1e9
let settled_ghz = 40/(late_last - late_first)/1e9
let error_pct = 100*(early_ghz/settled_ghz - 1)
echo "kick_mv = $&kick_mv"
echo "early_ghz = $&early_ghz"
echo "settled_ghz = $&settled_ghz"
echo "early_error_pct = $&error_pct"
.endc
.end
