* driver bench on a synthetic ring
* ==============================================================================
* driver_swing.sp : pair gate swing and duty against ring swing
* ==============================================================================

.param vhigh = 1.1
.param fghz  = 4.5
.param tedge = 60p
.param tstart = 2n

* ------------------------------------------------------------------------------
* Device under test and its loads
* ------------------------------------------------------------------------------

Xdrv vdd 0 en en_b en 0 nbias p2 n2 drive_a 0 txp txn driver
Xshp vdd txp txn shaper
Rload txp txn 50

Vdd  vdd  0 {vdd}
Ven  en   0 {vdd}
Venb en_b 0 0
Iref 0 nbias {ibias_ua*1u}
Xdio nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail A on for the whole run, so the pair gates carry their Miller load
Vdrv drive_a 0 pulse(0 {vdd} 0.5n 100p 100p 10n 20n)

* ------------------------------------------------------------------------------
* Ring-like inputs
* ------------------------------------------------------------------------------

* Held as the ring's reset state (p2 high, n2 low) until tstart, then
* complementary trapezoids through 300 ohm onto the 15 fF ring wire. The
* zero-volt sources measure the charge that the driver alone draws.
Vsp sp 0 pulse({vhigh} 0 {tstart} {tedge} {tedge} {0.5e-9/fghz-tedge} {1e-9/fghz})
Vsn sn 0 pulse(0 {vhigh} {tstart} {tedge} {tedge} {0.5e-9/fghz-tedge} {1e-9/fghz})
Rsp sp rp 300
Rsn sn rn 300
Cwp rp 0 15f
Cwn rn 0 15f
Vip rp p2 0
Vin rn n2 0

.csparam vsupply = {vdd}

.save v(p2) v(n2) v(xdrv.gp) v(xdrv.gn) i(vip) i(vin)

.control
set num_threads=1
set failed = 0

* ------------------------------------------------------------------------------
* Swing and frequency sweep
* ------------------------------------------------------------------------------

foreach swing 1 2 3
  if $swing = 1
    let vh = 1.1
    set sname = swing1p1
  end
  if $swing = 2
    let vh = 1.3
    set sname = swing1p3
  end
  if $swing = 3
    let vh = 1.5
    set sname = swing1p5
  end
  foreach band 1 2
    if $band = 1
      let fc = 3.6
      set bname = _3p6ghz
    else
      let fc = 4.4
      set bname = _4p4ghz
    end
    set vhs = "$&vh"
    set fcs = "$&fc"
    alterparam vhigh = $vhs
    alterparam fghz = $fcs
    reset
    tran 1p 5n 0 1p

    set measures = ( gpmin gpmax gnmin gnmax tr1 tf1 tr2 ur1 uf1 ur2 qp qn )
    foreach m $measures
      let $m = -1e30
    end

    * settled cycles: from 1 ns after the start to the end
    let half = 0.5*vsupply
    meas tran gpmin min v(xdrv.gp) from=3n to=5n
    meas tran gpmax max v(xdrv.gp) from=3n to=5n
    meas tran gnmin min v(xdrv.gn) from=3n to=5n
    meas tran gnmax max v(xdrv.gn) from=3n to=5n
    meas tran tr1 when v(xdrv.gp)=$&half rise=1 from=3n
    meas tran tf1 when v(xdrv.gp)=$&half fall=1 from=$&tr1
    meas tran tr2 when v(xdrv.gp)=$&half rise=2 from=3n
    meas tran ur1 when v(xdrv.gn)=$&half rise=1 from=3n
    meas tran uf1 when v(xdrv.gn)=$&half fall=1 from=$&ur1
    meas tran ur2 when v(xdrv.gn)=$&half rise=2 from=3n

    * input charge over four cycles from 3 ns
    let ap = abs(i(vip))
    let an = abs(i(vin))
    let tq = 3n + 4e-9/$fcs
    meas tran qp integ ap from=3n to=$&tq
    meas tran qn integ an from=3n to=$&tq

    set tag = $sname$bname
    echo "gp_low_v_$tag = $&gpmin"
    echo "gp_high_v_$tag = $&gpmax"
    echo "gn_low_v_$tag = $&gnmin"
    echo "gn_high_v_$tag = $&gnmax"

    * a gate that never crosses half supply leaves its edge measures unset
    set casefail = 0
    foreach m $measures
      if $m = -1e30
        echo "missing measure $m at $tag"
        set casefail = 1
        set failed = 1
      end
    end
    if $casefail = 0
      let dutyp = 100*(tf1-tr1)/(tr2-tr1)
      let dutyn = 100*(uf1-ur1)/(ur2-ur1)
      let cinp = 1e15*qp/(8*$vhs)
      let cinn = 1e15*qn/(8*$vhs)
      echo "gp_duty_pct_$tag = $&dutyp"
      echo "gn_duty_pct_$tag = $&dutyn"
      echo "cin_p2_ff_$tag = $&cinp"
      echo "cin_n2_ff_$tag = $&cinn"
    end
    destroy all
  end
end

if $failed = 1
  quit 1
end
quit 0
.endc
.end
