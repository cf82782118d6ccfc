* ==============================================================================
* driver.sp : driver and shaper, one burst of each sign
* ==============================================================================

.param fcar   = 4g
.param swing  = 1.3
.param twin   = 2.2n
.param ta     = 4n
.param tb     = 24n

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
Xdrv vdd 0 en en_b nbias p2 n2 drive_a drive_b txp txn driver
Xshp vdd txp txn shaper
Rload txp txn 50

* ------------------------------------------------------------------------------
* Supply: 1 nH and 0.5 ohm to the pad, 100 pF on the macro side
* ------------------------------------------------------------------------------
Vsup sup 0 {vdd}
Rsup sup sl 0.5
Lsup sl vdd 1n
Cdec vdd 0 100p

* ------------------------------------------------------------------------------
* Reference: 10 uA into the nbias diode
* ------------------------------------------------------------------------------
Iref 0 nbias {ibias_ua*1u}
Xdio nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Ring-like input: restarts at each burst in the reset phase, 100 ohm source
* ------------------------------------------------------------------------------
Bp2 sp 0 V = ((time > {ta}) && (time < {ta+twin})) ? {swing/2}*(1-cos({2*pi*fcar}*(time-{ta}))) :
+            (((time > {tb}) && (time < {tb+twin})) ? {swing/2}*(1-cos({2*pi*fcar}*(time-{tb}))) : 0)
Bn2 sn 0 V = {swing} - v(sp)
Rp2 sp p2 100
Rn2 sn n2 100

* ------------------------------------------------------------------------------
* Digital inputs through transistor inverters, on supplies of their own so that
* only the macro supply enters the energy
* ------------------------------------------------------------------------------
Vlog  vlog  0 {vdd}
Vloga vloga 0 {vdd}
Vlogb vlogb 0 {vdd}

Ven  en_in  0 0
Venb enb_in 0 {vdd}
Vda  da_in  0 PULSE({vdd} 0 {ta} 100p 100p {twin-100p} 1)
Vdb  db_in  0 PULSE({vdd} 0 {tb} 100p 100p {twin-100p} 1)

.subckt binv a y vp
Xp y a vp vp sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=1.74 pd=9.16 ps=13.74
Xn y a 0  0  sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

Xien en_in  en      vlog  binv
Xieb enb_in en_b    vlog  binv
Xida da_in  drive_a vloga binv
Xidb db_in  drive_b vlogb binv

* ------------------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------------------
.save v(txp) v(txn) v(drive_a) v(drive_b) v(sp) v(p2) v(sup) i(vsup) i(vloga)
.save @m.xdrv.xm35.msky130_fd_pr__nfet_01v8[id] @m.xdrv.xm37.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
tran 1p 44n 0 2p

* a failed measure keeps the old value, so every measure starts from a marker
set measures = ( tda tdb tdae qa ita itb amax amin bmax bmin ea eb spmax qin )
foreach m $measures
  let $m = -1e30
end

* drive edges
let half = v(sup)[0]/2
meas tran tda when v(drive_a)=$&half rise=1
meas tran tdb when v(drive_b)=$&half rise=1
meas tran tdae when v(drive_a)=$&half fall=1
meas tran qa integ i(vloga) from=3.8n to=5n

* tail current, middle of each burst
meas tran ita avg @m.xdrv.xm35.msky130_fd_pr__nfet_01v8[id] from=4.5n to=6n
meas tran itb avg @m.xdrv.xm37.msky130_fd_pr__nfet_01v8[id] from=24.5n to=26n

* peak of each burst
let vd = v(txp)-v(txn)
meas tran amax max vd from=4n to=7.2n
meas tran amin min vd from=4n to=7.2n
meas tran bmax max vd from=24n to=27.2n
meas tran bmin min vd from=24n to=27.2n

* energy of each 20 ns period from the supply
let psup = -v(sup)*i(vsup)
meas tran ea integ psup from=3n to=23n
meas tran eb integ psup from=23n to=43n

* buffer input charge over six cycles of burst A
meas tran spmax max v(sp) from=4n to=6n
let isrc = abs(v(sp)-v(p2))/100
meas tran qin integ isrc from=4.5n to=6n

let failed = 0
foreach m $measures
  if $m = -1e30
    echo "missing measure $m"
    let failed = 1
  end
end
if failed = 0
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

* correlation of the bursts, each aligned to its own drive edge
  set base = $curplot
  linearize vd
  set uniform = $curplot
  let ia = floor({$base}.tda/1e-12)
  let ib = floor({$base}.tdb/1e-12)
  let span = 3200
  let xa = vd[ia, ia+span]
  let xb = vd[ib, ib+span]
  let rho = mean(xa*xb)/sqrt(mean(xa*xa)*mean(xb*xb))
  setplot $base
  let corr = -1e30
  let corr = {$uniform}.rho
  if corr = -1e30
    echo "missing measure corr"
    let failed = 1
  end

  let energy_pj = 1e12*(ea+eb)/2
  let tail_ma = 1000*(ita+itb)/2
  let cin_ff = 1e15*qin/(6*2*spmax)
  let width_ns = 1e9*(tdae-tda)
  let drive_ff = -1e15*qa/v(sup)[0]
  if failed = 1
    quit 1
  end
  echo "peak_mv = $&peak_mv"
  echo "corr = $&corr"
  echo "energy_pj = $&energy_pj"
  echo "tail_ma = $&tail_ma"
  echo "cin_ff = $&cin_ff"
  echo "drive_ff = $&drive_ff"
  echo "width_ns = $&width_ns"
end
if failed = 1
  quit 1
end
quit 0
.endc
.end
