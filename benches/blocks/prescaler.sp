* prescaler block bench
* ==============================================================================
* prescaler.sp : division by 32, highest input frequency, disabled current
* ==============================================================================

.param fin_ghz = 5.0
.param amp     = 0.65
.param skew    = 0
.param en_on   = 1

* ------------------------------------------------------------------------------
* Supply, enable and ring input
* ------------------------------------------------------------------------------

Vdd     vdd  0  {vdd}
Ven     en_n 0  {vdd*(1-en_on)}
XENP    en   en_n vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.49 as=0.49 pd=3.94 ps=3.94
XENN    en   en_n 0    0    sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XENBP   en_b en   vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.49 as=0.49 pd=3.94 ps=3.94
XENBN   en_b en   0    0    sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Ring outputs: complementary, 0 to 1.3 V, 100 ohm source impedance; with
* amp=0 and skew=0.65 the ring is held at p1 = 1.3 V, n1 = 0
Vp      sp   0  sin({0.65+skew} {amp}  {fin_ghz*1e9} 0 0 0)
Vn      sn   0  sin({0.65-skew} {-amp} {fin_ghz*1e9} 0 0 0)
Rp      sp   p1 100
Rn      sn   n1 100

* ------------------------------------------------------------------------------
* Prescaler and its flip-flop load (dfxtp input size)
* ------------------------------------------------------------------------------

XDUT    vdd 0 en en_b p1 n1 div prescaler
XLDP    dl  div vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 ad=0.19 as=0.19 pd=1.86 ps=1.86
XLDN    dl  div 0    0    sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

.options method=gear
.save v(div) i(vdd)

.csparam vhalf = {vdd/2}

.control
set num_threads=1
set fails = 0

* ------------------------------------------------------------------------------
* Frequency sweep: three div periods must each equal 32 input periods
* ------------------------------------------------------------------------------

* Steps of 0.5 GHz up to the first failure, then 0.1 GHz above the last pass.
* A failed .meas keeps its old value, so each one is preset to -1.
set fmax = 0
set stop = 0
set fine = 0
foreach step 4.0 4.5 5.0 5.5 6.0 6.5 7.0 7.5 8.0 8.5 9.0 9.5 101 102 103 104
  if $step = 101
    set stop = 0
    set fine = 1
  end
  if $stop = 0
    if $fine = 0
      let fg = $step
    else
      let fg = $fmax + 0.1
    end
    alterparam fin_ghz = $&fg
    reset
    let tstop = 200e-9/fg
    tran 2p $&tstop
    let td1 = -1
    let td2 = -1
    let td3 = -1
    let td4 = -1
    meas tran td1 when v(div)=$&vhalf rise=2
    meas tran td2 when v(div)=$&vhalf rise=3
    meas tran td3 when v(div)=$&vhalf rise=4
    meas tran td4 when v(div)=$&vhalf rise=5
    let ok = 0
    if td1 > 0 & td4 > 0
      let n1 = (td2-td1)*fg*1e9
      let n2 = (td3-td2)*fg*1e9
      let n3 = (td4-td3)*fg*1e9
      if abs(n1-32) < 0.3 & abs(n2-32) < 0.3 & abs(n3-32) < 0.3
        let ok = 1
      end
    end
    set okv = "$&ok"
    set fgv = "$&fg"
    echo "sweep $fgv GHz divides by 32: $okv"
    if $okv = 1
      set fmax = "$fgv"
    else
      set stop = 1
    end
    destroy all
  end
end

* ------------------------------------------------------------------------------
* Division ratio at the target frequencies (1.1 x f(31) estimates)
* ------------------------------------------------------------------------------

foreach ft 5.0 6.3
  alterparam fin_ghz = $ft
  reset
  let tstop = 200e-9/$ft
  tran 2p $&tstop
  let tr1 = -1
  let tr4 = -1
  meas tran tr1 when v(div)=$&vhalf rise=2
  meas tran tr4 when v(div)=$&vhalf rise=5
  let ratio = 0
  if tr1 > 0 & tr4 > 0
    let ratio = (tr4-tr1)*$ft*1e9/3
  end
  set r$ft = "$&ratio"
  destroy all
end

* ------------------------------------------------------------------------------
* Disabled: en low, ring held, current taken from a transient
* ------------------------------------------------------------------------------

alterparam en_on = 0
alterparam amp = 0
alterparam skew = 0.65
reset
tran 100p 400n
let idis = 1
let divoff = -1
meas tran idis avg i(vdd) from=300n to=400n
meas tran divoff max v(div) from=300n to=400n
let dis_na = -idis*1e9

if $fmax = 0
  echo "prescaler: no frequency divided by 32"
  set fails = 1
end
if idis > 0 | divoff < 0
  echo "prescaler: disabled current not measured"
  set fails = 1
end

echo "fmax_ghz = $fmax"
echo "ratio_5p0ghz = $r5.0"
echo "ratio_6p3ghz = $r6.3"
echo "disabled_na = $&dis_na"
echo "div_disabled_v = $&divoff"
if $fails > 0
  quit 1
end
quit 0
.endc
.end
