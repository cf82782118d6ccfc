* window block bench
* ==============================================================================
* window.sp : window width, recovery, edges and disabled current
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vdd     vdd  0  {vdd}
Vddw    vddw 0  {vdd}

* 10 uA diode as in the dac, switched to vss while en is low
Ib      vdd  nbias {ibias_ua*1u}
XDIO    nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOFF    nbias en_b  0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Digital inputs through transistor inverters
* ------------------------------------------------------------------------------

* sym: 50 Mpulse/s (10 ns high), then 100 Mpulse/s with 7 ns high and the
* shortest 3 ns low, then one pulse while disabled
Vsym    sym_n 0 pwl(0 {vdd}
+  10n {vdd} 10.1n 0  20n 0  20.1n {vdd}
+  30n {vdd} 30.1n 0  40n 0  40.1n {vdd}
+  50n {vdd} 50.1n 0  57n 0  57.1n {vdd}
+  60n {vdd} 60.1n 0  67n 0  67.1n {vdd}
+  70n {vdd} 70.1n 0  77n 0  77.1n {vdd}
+ 100n {vdd} 100.1n 0 105n 0 105.1n {vdd})
XSYP    sym  sym_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.49 as=0.49 pd=3.94 ps=3.94
XSYN    sym  sym_n 0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26

* en falls at 85 ns
Ven     en_n 0 pwl(0 0 85n 0 85.1n {vdd})
XENP    en   en_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.49 as=0.49 pd=3.94 ps=3.94
XENN    en   en_n 0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XEBP    en_b en   vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.49 as=0.49 pd=3.94 ps=3.94
XEBN    en_b en   0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Window and its load (glue input inverter)
* ------------------------------------------------------------------------------

XDUT    vddw 0 en en_b nbias sym win window
XLDP    wl   win vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLDN    wl   win 0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

.options method=gear
.save v(win) v(sym) i(vddw)
.csparam vhalf = {vdd/2}
.csparam vlo   = {vdd*0.1}
.csparam vhi   = {vdd*0.9}

.control
set num_threads=1
tran 5p 200n

* ------------------------------------------------------------------------------
* Widths, two symbols at each rate
* ------------------------------------------------------------------------------

* A failed .meas keeps its old value, so each one is preset to -1.
let w1 = -1
let w2 = -1
let w3 = -1
let w4 = -1
let tr = -1
let tf = -1
let istand = 1
let idis = 1
let woff = -1
meas tran w1 trig v(win) val=$&vhalf rise=1 targ v(win) val=$&vhalf fall=1
meas tran w2 trig v(win) val=$&vhalf rise=2 targ v(win) val=$&vhalf fall=2
meas tran w3 trig v(win) val=$&vhalf rise=4 targ v(win) val=$&vhalf fall=4
meas tran w4 trig v(win) val=$&vhalf rise=5 targ v(win) val=$&vhalf fall=5
meas tran tr trig v(win) val=$&vlo rise=1 targ v(win) val=$&vhi rise=1
meas tran tf trig v(win) val=$&vhi fall=1 targ v(win) val=$&vlo fall=1
meas tran dopen trig v(sym) val=$&vhalf rise=1 targ v(win) val=$&vhalf rise=1
meas tran istand avg i(vddw) from=42n to=49n
meas tran idis avg i(vddw) from=150n to=200n
meas tran woff max v(win) from=86n to=200n

* ------------------------------------------------------------------------------
* Results
* ------------------------------------------------------------------------------

set fails = 0
if w1 < 0 | w2 < 0 | w3 < 0 | w4 < 0 | tr < 0 | tf < 0 | woff < 0
  echo "window: a measurement has no value"
  set fails = 1
end
if istand > 0 | idis > 0
  echo "window: supply current not measured"
  set fails = 1
end
let win50_1_ns  = w1*1e9
let win50_2_ns  = w2*1e9
let win100_1_ns = w3*1e9
let win100_2_ns = w4*1e9
let rise_ps     = tr*1e12
let fall_ps     = tf*1e12
let open_ps     = dopen*1e12
let standing_ua = -istand*1e6
let disabled_na = -idis*1e9
echo "win50_1_ns = $&win50_1_ns"
echo "win50_2_ns = $&win50_2_ns"
echo "win100_1_ns = $&win100_1_ns"
echo "win100_2_ns = $&win100_2_ns"
echo "win_rise_ps = $&rise_ps"
echo "win_fall_ps = $&fall_ps"
echo "sym_to_win_ps = $&open_ps"
echo "standing_ua = $&standing_ua"
echo "disabled_na = $&disabled_na"
echo "win_disabled_v = $&woff"
if $fails > 0
  quit 1
end
quit 0
.endc
.end
