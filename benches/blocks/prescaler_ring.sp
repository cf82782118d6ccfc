* prescaler block bench on the real core
* ==============================================================================
* prescaler_ring.sp : division by 32 of the running core
* ==============================================================================

.include benches/fixture.spice
.include spice/core.spice

.param code=31
* reference scale, raised for the check at 1.1 x f(31)
.param iscale=1
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

* ------------------------------------------------------------------------------
* Core with both next stages; tails off, as in calibration mode
* ------------------------------------------------------------------------------

Xcore vdd 0 en en_b ring_en ring_en_b ibias c0 c1 c2 c3 c4 p1 n1 p2 n2 vr core
Xpre  vdd 0 en en_b p1 n1 div prescaler
Xdiv  div vdd 0 dff_load
Xdrv  vdd 0 en en_b ring_en ring_en_b ibias p2 n2 0 0 txp txn driver
Xshp  vdd txp txn shaper
Rload txp txn 50

* ------------------------------------------------------------------------------
* Supply, reference and inputs through inverters, written inverted
* ------------------------------------------------------------------------------

Vdd   vdd 0 {vdd}
Iref  vdd ibias {ibias_ua*1u*iscale}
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
* Codes 0 and 31: four div periods after two for settling, each against the
* ring's own period measured over the same span
* ------------------------------------------------------------------------------

.csparam vhalf = {vdd/2}
.control
set num_threads=1
set failed = 0
* point 99 is code 31 with the reference raised until the ring runs at
* 1.11 x f(31) of the corner or above, found in steps of 0.05 on 12 ns runs
* (1.11 so that the ratio over the long run stays at 1.1 or above)
set f31v = 0
foreach point 0 31 99
  if $point = 99
    alterparam code = 31
    let target = 1.11*$f31v
    set target_v = "$&target"
    set sv = 1.3
    set found = 0
    while $found = 0
      alterparam iscale = $sv
      reset
      save v(p1) v(n1)
      tran 2p 12n 0 4p
      let c0 = -1
      let c1 = -1
      meas tran c0 when v(p1)=v(n1) rise=1 from=6n
      meas tran c1 when v(p1)=v(n1) rise=21 from=6n
      let ftry = 20e-9/(c1 - c0)
      if c0 > 0 and c1 > 0 and ftry >= $target_v
        set found = 1
      else
        let snext = $sv + 0.05
        set sv = "$&snext"
        if snext > 2.5
          echo "prescaler_ring: the ring does not reach 1.1 x f(31) with the reference raised 2.5 times"
          set failed = 1
          set found = 2
        end
      end
      destroy all
    end
    echo "raised_iscale = $sv"
  else
    alterparam code = $point
    alterparam iscale = 1
  end
  reset
  save v(div) v(p1) v(n1)
  tran 2p 80n 0 4p
  let d1 = -1
  let d5 = -1
  meas tran d1 when v(div)=$&vhalf rise=2
  meas tran d5 when v(div)=$&vhalf rise=6
  if d1 < 0 or d5 < 0 or d5 > 79n
    echo "prescaler_ring: under four div periods at code $point"
    set failed = 1
  else
    let worst = 32
    let k = 2
    while k < 6
      let ta = -1
      let tb = -1
      let r0 = -1
      let r1 = -1
      meas tran ta when v(div)=$&vhalf rise=$&k
      let kk = k + 1
      meas tran tb when v(div)=$&vhalf rise=$&kk
      meas tran r0 when v(p1)=v(n1) rise=1 from=$&ta
      meas tran r1 when v(p1)=v(n1) rise=33 from=$&ta
      if ta < 0 or tb < 0 or r0 < 0 or r1 < 0
        set failed = 1
        break
      end
      let count = 32*(tb - ta)/(r1 - r0)
      if abs(count - 32) > abs(worst - 32)
        let worst = count
      end
      let k = k + 1
    end
    let fring = 32e-9/(r1 - r0)
    if $point = 99
      let over = fring/$f31v
      echo "ring_ghz_raised = $&fring"
      echo "div_count_worst_raised = $&worst"
      echo "raised_over_f31 = $&over"
      if over < 1.1
        echo "prescaler_ring: the raised run is below 1.1 x f(31)"
        set failed = 1
      end
    else
      echo "ring_ghz_c$point = $&fring"
      echo "div_count_worst_c$point = $&worst"
    end
    if $point = 31
      set f31v = "$&fring"
    end
    if abs(worst - 32) > 0.3
      echo "prescaler_ring: division is not 32 at code $point"
      set failed = 1
    end
  end
  destroy all
end
if $failed = 1
  quit 1
end
quit 0
.endc
.end
