* ==============================================================================
* core_step.sp : settling after a one-LSB code step
* ==============================================================================

.include benches/fixture.spice
.include spice/core.spice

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
* Supply, reference and inputs; the code steps from 15 to 16 at 100 ns, the
* carry through every bit, once the enable kick on the starving gate has gone
* ------------------------------------------------------------------------------
Vdd   vdd 0 {vdd}
Iref  vdd ibias {ibias_ua*1u}
Ven   en_s  0 0
Venb  enb_s 0 {vdd}
Vre   re_s  0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0)
Vreb  reb_s 0 pwl(0 0 0.3n 0 0.4n {vdd})
Vc0   c0_s  0 pwl(0 0 100n 0 100.1n {vdd})
Vc1   c1_s  0 pwl(0 0 100n 0 100.1n {vdd})
Vc2   c2_s  0 pwl(0 0 100n 0 100.1n {vdd})
Vc3   c3_s  0 pwl(0 0 100n 0 100.1n {vdd})
Vc4   c4_s  0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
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
* Frequency in 2 ns windows against the last window
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(p2) v(n2)
tran 4p 225n

let before_first = -1
let before_last = -1
meas tran before_first when v(p2)=v(n2) rise=1 from=96n
meas tran before_last when v(p2)=v(n2) rise=17 from=96n
let final_first = -1
let final_last = -1
meas tran final_first when v(p2)=v(n2) rise=1 from=217n
meas tran final_last when v(p2)=v(n2) rise=21 from=217n
if before_first < 0 or before_last < 0 or final_first < 0 or final_last < 0
  echo "core_step: no oscillation"
  quit 1
end
let before_ghz = 16/(before_last-before_first)/1e9
let final_ghz = 20/(final_last-final_first)/1e9
let step_pct = 100*(final_ghz/before_ghz - 1)
echo "before_ghz = $&before_ghz"
echo "final_ghz = $&final_ghz"
echo "step_pct = $&step_pct"

let settled_ns = 0
let window = 100.2e-9
while window < 215e-9
  let wfirst = -1
  let wlast = -1
  meas tran wfirst when v(p2)=v(n2) rise=1 from=$&window
  meas tran wlast when v(p2)=v(n2) rise=9 from=$&window
  if wfirst < 0 or wlast < 0
    echo "core_step: lost oscillation near $&window s"
    quit 1
  end
  let error_pct = 100*abs(8/(wlast-wfirst)/1e9/final_ghz - 1)
  if error_pct > 0.1
    let settled_ns = (wlast - 100e-9)*1e9
  end
  let window = window + 2e-9
end
echo "settle_ns = $&settled_ns"
.endc
.end
