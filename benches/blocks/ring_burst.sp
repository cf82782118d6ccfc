* ==============================================================================
* ring_burst.sp : core bursts against its continuous frequency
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

* ring_en comes from the control section: held high, then in bursts
Vre   re_s  0 pwl(0 {vdd} 1n {vdd})
Vreb  reb_s 0 pwl(0 0 1n 0)
Xire  re_s  ring_en   vdd 0 bench_inv
Xireb reb_s ring_en_b vdd 0 bench_inv

* ------------------------------------------------------------------------------
* The code running continuously, then in bursts
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(p2) v(n2) v(vr) v(ring_en) i(Vdd)

* continuous reference: ring_en held high from 1 ns
let supply = @vdd[dc]
alter @vre[pwl] = [ 0 $&supply 1e-9 $&supply 1.1e-9 0 ]
alter @vreb[pwl] = [ 0 0 1e-9 0 1.1e-9 $&supply ]
tran 2p 16n
let first = -1
let last = -1
meas tran first when v(p2)=v(n2) rise=1 from=10n
meas tran last when v(p2)=v(n2) rise=21 from=10n
if first < 0 or last < 0
  echo "ring_burst: no continuous oscillation"
  quit 1
end
let continuous_ghz = 20/(last-first)/1e9
meas tran running_rail avg v(vr) from=10n to=16n
echo "continuous_ghz = $&continuous_ghz"
echo "running_rail_v = $&running_rail"
set continuous = "$&continuous_ghz"
destroy all

* bursts of 2.0 ns at 5 and 25 ns and of 2.4 ns at 45 ns
alter @vre[pwl] = [ 0 $&supply 5e-9 $&supply 5.1e-9 0 7e-9 0 7.1e-9 $&supply 25e-9 $&supply 25.1e-9 0 27e-9 0 27.1e-9 $&supply 45e-9 $&supply 45.1e-9 0 47.4e-9 0 47.5e-9 $&supply ]
alter @vreb[pwl] = [ 0 0 5e-9 0 5.1e-9 $&supply 7e-9 $&supply 7.1e-9 0 25e-9 0 25.1e-9 $&supply 27e-9 $&supply 27.1e-9 0 45e-9 0 45.1e-9 $&supply 47.4e-9 $&supply 47.5e-9 0 ]
tran 2p 49n
let difference = v(p2) - v(n2)

meas tran hold_rail avg v(vr) from=15n to=24n
meas tran hold_end find v(vr) at=24.9n
meas tran hold_current avg i(Vdd) from=15n to=24n
let hold_ua = -hold_current*1e6
echo "hold_rail_v = $&hold_rail"
echo "hold_end_v = $&hold_end"
echo "hold_ua = $&hold_ua"

foreach start 25 45
  let half = vector(40)
  let count = 0
  let edge = -1
  let from_time = $start*1e-9
  meas tran edge when v(ring_en)=0.9 rise=1 from=$&from_time
  if edge < 0
    echo "ring_burst: no enable edge at $start ns"
    quit 1
  end
  let close = edge + 1.95e-9
  if $start = 45
    let close = edge + 2.35e-9
  end
  let k = 1
  let more = 1
  while more > 0
    let crossing = -1
    meas tran crossing when v(p2)=v(n2) cross=$&k from=$&edge to=$&close
    if crossing < 0
      let more = 0
    else
      let half[count] = crossing
      let count = count + 1
      let k = k + 1
    end
    if k > 40
      let more = 0
    end
  end
  if count < 4
    echo "ring_burst: no oscillation in the burst at $start ns"
    quit 1
  end
  let settled_half_ps = 500/$continuous
  let first_crossing_ps = (half[0] - edge)*1e12
  let first_error_pct = 100*((half[1] - half[0])*1e12/settled_half_ps - 1)
  let second_error_pct = 100*((half[2] - half[1])*1e12/settled_half_ps - 1)
  echo "burst $start ns: crossings $&count"
  echo "first_crossing_ps = $&first_crossing_ps"
  echo "first_half_error_pct = $&first_error_pct"
  echo "second_half_error_pct = $&second_error_pct"
  if count > 13
    let last = count - 1
    let carrier_ghz = 6/(half[last] - half[last-12])/1e9
    let earlier_ghz = 6/(half[last-1] - half[last-13])/1e9
    let shift_pct = 100*(earlier_ghz/carrier_ghz - 1)
    let burst_error_pct = 100*(carrier_ghz/$continuous - 1)
    echo "carrier_ghz = $&carrier_ghz"
    echo "carrier_shift_pct = $&shift_pct"
    echo "carrier_against_continuous_pct = $&burst_error_pct"
  else
    echo "burst $start ns: too few crossings for the six-cycle carrier"
  end
  let swing = 0
  let settle = -1
  let tail = half[count-5]
  let start_crossing = half[0]
  meas tran swing min difference from=$&tail to=$&close
  let level = 0.9*swing
  meas tran settle when difference=$&level fall=1 from=$&start_crossing
  if settle < 0
    echo "ring_burst: amplitude never reaches 90 % at $start ns"
    quit 1
  end
  let settle_ns = (settle - edge)*1e9
  echo "settle_ns = $&settle_ns"
end
.endc
.end
