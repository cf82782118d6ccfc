* prescaler block bench on the real core
* ==============================================================================
* prescaler_ring.sp : division by 32 of the running core
* ==============================================================================

.include benches/fixture.spice
.include spice/core.spice

.param code=31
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
Iref  vdd ibias {ibias_ua*1u}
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
foreach point 0 31
  alterparam code = $point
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
    echo "ring_ghz_c$point = $&fring"
    echo "div_count_worst_c$point = $&worst"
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
