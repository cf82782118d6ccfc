* driver block bench on the real core
* ==============================================================================
* driver.sp : ring-driven pair gates, peak, energy, load on the ring
* ==============================================================================

.include benches/fixture.spice
.include spice/core.spice

.param code=15
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

* ------------------------------------------------------------------------------
* Core, its two next stages, tank and antenna
* ------------------------------------------------------------------------------

Xcore vdd 0 en en_b ring_en ring_en_b ibias c0 c1 c2 c3 c4 p1 n1 p2 n2 vr core

* zero-volt sources carry the charge that each next stage draws from the ring
Vsp2 p2 dp2 0
Vsn2 n2 dn2 0
Vsp1 p1 dp1 0
Vsn1 n1 dn1 0

Xdrv vdrv 0 en en_b ring_en ring_en_b ibias dp2 dn2 drive_a drive_b txp txn driver
Xshp vdrv txp txn shaper
Rload txp txn 50
Xpre vdd 0 en en_b dp1 dn1 div prescaler
Xdiv div vdd 0 dff_load

* ------------------------------------------------------------------------------
* Supplies: the driver and tank on their own feed, so that its energy is
* measured alone; each feed is 0.5 ohm and 1 nH with 50 pF of MIM on chip
* ------------------------------------------------------------------------------

Vcore  score 0 {vdd}
Rcore  score lcore 0.5
Lcore  lcore vdd 1n
Vdrive sdrv 0 {vdd}
Rdrive sdrv ldrv 0.5
Ldrive ldrv vdrv 1n
Xdc1 vdd  0 sky130_fd_pr__cap_mim_m3_1 W=71 L=71 MF=1
Xdc2 vdd  0 sky130_fd_pr__cap_mim_m3_1 W=71 L=71 MF=1
Xdc3 vdd  0 sky130_fd_pr__cap_mim_m3_1 W=71 L=71 MF=1
Xdc4 vdd  0 sky130_fd_pr__cap_mim_m3_1 W=71 L=71 MF=1
Xdc5 vdd  0 sky130_fd_pr__cap_mim_m3_1 W=71 L=71 MF=1
Xdd1 vdrv 0 sky130_fd_pr__cap_mim_m3_1 W=71 L=71 MF=1
Xdd2 vdrv 0 sky130_fd_pr__cap_mim_m3_1 W=71 L=71 MF=1
Xdd3 vdrv 0 sky130_fd_pr__cap_mim_m3_1 W=71 L=71 MF=1
Xdd4 vdrv 0 sky130_fd_pr__cap_mim_m3_1 W=71 L=71 MF=1
Xdd5 vdrv 0 sky130_fd_pr__cap_mim_m3_1 W=71 L=71 MF=1
Iref   score ibias {ibias_ua*1u}

* ------------------------------------------------------------------------------
* Inputs through transistor inverters, 100 ps source edges
* ------------------------------------------------------------------------------

* The ring runs continuously (calibration mode, tails off) from 0.3 to 6 ns,
* is held, then sends burst A (drive_a) at 10 ns and burst B (drive_b) at
* 30 ns, each 2.2 ns long. Every source is written inverted.
Ven   en_s  0 0
Venb  enb_s 0 {vdd}
Vre   re_s  0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0 6n 0 6.1n {vdd}
+                 10n {vdd} 10.1n 0 12.2n 0 12.3n {vdd} 30n {vdd} 30.1n 0 32.2n 0 32.3n {vdd})
Vreb  reb_s 0 pwl(0 0 0.3n 0 0.4n {vdd} 6n {vdd} 6.1n 0
+                 10n 0 10.1n {vdd} 12.2n {vdd} 12.3n 0 30n 0 30.1n {vdd} 32.2n {vdd} 32.3n 0)
Vda   da_s  0 pwl(0 {vdd} 10n {vdd} 10.1n 0 12.2n 0 12.3n {vdd})
Vdb   db_s  0 pwl(0 {vdd} 30n {vdd} 30.1n 0 32.2n 0 32.3n {vdd})
Vc0   c0_s  0 {vdd*(1-bit0)}
Vc1   c1_s  0 {vdd*(1-bit1)}
Vc2   c2_s  0 {vdd*(1-bit2)}
Vc3   c3_s  0 {vdd*(1-bit3)}
Vc4   c4_s  0 {vdd*(1-bit4)}
Xien  en_s  en        vdd 0 bench_inv
Xienb enb_s en_b      vdd 0 bench_inv
Xire  re_s  ring_en   vdd 0 bench_inv
Xireb reb_s ring_en_b vdd 0 bench_inv
Xida  da_s  drive_a   vdd 0 bench_inv
Xidb  db_s  drive_b   vdd 0 bench_inv
Xic0  c0_s  c0        vdd 0 bench_inv
Xic1  c1_s  c1        vdd 0 bench_inv
Xic2  c2_s  c2        vdd 0 bench_inv
Xic3  c3_s  c3        vdd 0 bench_inv
Xic4  c4_s  c4        vdd 0 bench_inv

* ------------------------------------------------------------------------------
* Codes 0, 15 and 31
* ------------------------------------------------------------------------------

.csparam vsupply = {vdd}
.control
set num_threads=1
set failed = 0
let half = 0.5*vsupply

set fr0 = 0
set fr15 = 0
set fr31 = 0
foreach point 0 15 31 99
  set tag = c$point
  if $point = 99
* the carrier code: 4.0 GHz interpolated from the three runs
    set tag = carrier
    let f0 = $fr0
    let f15 = $fr15
    let f31 = $fr31
    let target = 4.0
    if target <= f15
      let cc = 15*(target - f0)/(f15 - f0)
    else
      let cc = 15 + 16*(target - f15)/(f31 - f15)
    end
    let cc = floor(cc + 0.5)
    if cc < 0
      let cc = 0
    end
    if cc > 31
      let cc = 31
    end
    set ccs = "$&cc"
    alterparam code = $ccs
    echo "carrier_code = $ccs"
  else
    alterparam code = $point
  end
  reset
  save v(p2) v(n2) v(xdrv.gp) v(xdrv.gn) v(txp) v(txn) v(ring_en) i(vdrive)
  save i(vsp2) i(vsn2) i(vsp1) i(vsn1)
  tran 1p 50n 0 4p

* every measure starts from a marker, since a failed one keeps its old value
  set measures = ( ta0 ta1 tb0 tb1 tc1 tq0 tq1 tx0 tx1 tx5 tx10 gpmin gpmax gnmin gnmax swlo swhi amax amin bmax bmin ea eb ihold qp2 qn2 qp1 qn1 )
  foreach m $measures
    let $m = -1e30
  end

* burst edges, as ring_en crosses half supply
  meas tran ta0 when v(ring_en)=$&half rise=2
  meas tran ta1 when v(ring_en)=$&half fall=2
  meas tran tb0 when v(ring_en)=$&half rise=3
  meas tran tb1 when v(ring_en)=$&half fall=3
  meas tran tc1 when v(ring_en)=$&half fall=1

  meas tran tx0 when v(p2)=v(n2) cross=1 from=$&ta0
  meas tran tx1 when v(p2)=v(n2) cross=2 from=$&ta0
  meas tran tx5 when v(p2)=v(n2) cross=6 from=$&ta0
  meas tran tx10 when v(p2)=v(n2) cross=11 from=$&ta0

* levels over the settled part of burst A
  let settled = ta0 + 0.7e-9
  meas tran gpmin min v(xdrv.gp) from=$&settled to=$&ta1
  meas tran gpmax max v(xdrv.gp) from=$&settled to=$&ta1
  meas tran gnmin min v(xdrv.gn) from=$&settled to=$&ta1
  meas tran gnmax max v(xdrv.gn) from=$&settled to=$&ta1
  meas tran swlo min v(p2) from=$&settled to=$&ta1
  meas tran swhi max v(p2) from=$&settled to=$&ta1

* peak of each burst, the ring-down included
  let vd = v(txp) - v(txn)
  let aend = ta1 + 1.5e-9
  let bend = tb1 + 1.5e-9
  meas tran amax max vd from=$&ta0 to=$&aend
  meas tran amin min vd from=$&ta0 to=$&aend
  meas tran bmax max vd from=$&tb0 to=$&bend
  meas tran bmin min vd from=$&tb0 to=$&bend

* driver and tank energy over one 20 ns symbol period around each burst
  let pdrv = -vsupply*i(vdrive)
  let ea0 = ta0 - 0.5e-9
  let ea1 = ea0 + 20e-9
  let eb1 = ea1 + 20e-9
  meas tran ea integ pdrv from=$&ea0 to=$&ea1
  meas tran eb integ pdrv from=$&ea1 to=$&eb1
  let h0 = ta1 + 8e-9
  let h1 = tb0 - 1e-9
  meas tran ihold avg i(vdrive) from=$&h0 to=$&h1

* charge drawn from each ring node over ten cycles of the calibration-mode run
  meas tran tq0 when v(p2)=v(n2) rise=1 from=2n
  meas tran tq1 when v(p2)=v(n2) rise=11 from=2n
  let ap2 = abs(i(vsp2))
  let an2 = abs(i(vsn2))
  let ap1 = abs(i(vsp1))
  let an1 = abs(i(vsn1))
  meas tran qp2 integ ap2 from=$&tq0 to=$&tq1
  meas tran qn2 integ an2 from=$&tq0 to=$&tq1
  meas tran qp1 integ ap1 from=$&tq0 to=$&tq1
  meas tran qn1 integ an1 from=$&tq0 to=$&tq1

  if tq0 > 0 and tq1 > 0
    let ring_ghz = 10e-9/(tq1 - tq0)
    if $point = 0
      set fr0 = "$&ring_ghz"
    end
    if $point = 15
      set fr15 = "$&ring_ghz"
    end
    if $point = 31
      set fr31 = "$&ring_ghz"
    end
  end

  set casefail = 0
  foreach m $measures
    if $m = -1e30
      echo "driver: missing measure $m at $tag"
      set casefail = 1
    end
  end

* duty of the first gate half period against the cycle it opens, then of
* every full cycle, from one rising edge to the next
  let dmin = 100
  let dmax = 0
  let dfirst = 50
  let cycles = 0
  if $casefail = 0
    foreach gate gp gn
      foreach burst 1 2
        if $burst = 1
          let w0 = ta0
          let w1 = ta1
        else
          let w0 = tb0
          let w1 = tb1
        end
        let e0 = -1
        let e1 = -1
        let e2 = -1
        meas tran e0 when v(xdrv.$gate)=$&half cross=1 from=$&w0
        meas tran e1 when v(xdrv.$gate)=$&half cross=2 from=$&w0
        meas tran e2 when v(xdrv.$gate)=$&half cross=3 from=$&w0
        if e0 > 0 and e2 > 0
          let duty = 100*(e1 - e0)/(e2 - e0)
          if abs(duty - 50) > abs(dfirst - 50)
            let dfirst = duty
          end
        end
        let k = 1
        while k < 40
          let r0 = -1
          let f0 = -1
          let r1 = -1
          meas tran r0 when v(xdrv.$gate)=$&half rise=$&k from=$&w0
          meas tran f0 when v(xdrv.$gate)=$&half fall=1 from=$&r0
          meas tran r1 when v(xdrv.$gate)=$&half rise=1 from=$&f0
          if r0 < 0 or f0 < 0 or r1 < 0 or r1 > w1
            break
          end
          let duty = 100*(f0 - r0)/(r1 - r0)
          if duty < dmin
            let dmin = duty
          end
          if duty > dmax
            let dmax = duty
          end
          let cycles = cycles + 1
          let k = k + 1
        end
      end
    end
  end
  if cycles < 4
    echo "driver: only $&cycles gate cycles at $tag"
    set casefail = 1
  end

  if $casefail = 1
    set failed = 1
  else
    let peak_a = amax
    if -amin > peak_a
      let peak_a = -amin
    end
    let peak_b = bmax
    if -bmin > peak_b
      let peak_b = -bmin
    end
    let peak_mv = 1000*peak_a
    if peak_b < peak_a
      let peak_mv = 1000*peak_b
    end
    let energy_pj = 1e12*(ea + eb)/2
    let hold_ua = -1e6*ihold
    let swing = swhi - swlo
    let load_p2_ff = 1e15*qp2/(20*swing)
    let load_n2_ff = 1e15*qn2/(20*swing)
    let load_p1_ff = 1e15*qp1/(20*swing)
    let load_n1_ff = 1e15*qn1/(20*swing)
    let start_ns = 1e9*(tx0 - ta0)
    let ring_first_pct = 100*(5*(tx1 - tx0)/(tx10 - tx5) - 1)
    echo "ring_low_v_$tag = $&swlo"
    echo "ring_high_v_$tag = $&swhi"
    echo "gp_low_v_$tag = $&gpmin"
    echo "gp_high_v_$tag = $&gpmax"
    echo "gn_low_v_$tag = $&gnmin"
    echo "gn_high_v_$tag = $&gnmax"
    echo "duty_min_pct_$tag = $&dmin"
    echo "duty_max_pct_$tag = $&dmax"
    echo "duty_first_pct_$tag = $&dfirst"
    echo "gate_cycles_$tag = $&cycles"
    echo "peak_mv_$tag = $&peak_mv"
    echo "energy_pj_$tag = $&energy_pj"
    echo "hold_ua_$tag = $&hold_ua"
    echo "ring_ghz_$tag = $&ring_ghz"
    echo "ring_start_ns_$tag = $&start_ns"
    echo "ring_first_half_excess_pct_$tag = $&ring_first_pct"
    echo "load_p2_ff_$tag = $&load_p2_ff"
    echo "load_n2_ff_$tag = $&load_n2_ff"
    echo "load_p1_ff_$tag = $&load_p1_ff"
    echo "load_n1_ff_$tag = $&load_n1_ff"
  end
  destroy all
end

if $failed = 1
  quit 1
end
quit 0
.endc
.end
