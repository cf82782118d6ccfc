* glue block bench
* ==============================================================================
* glue.sp : truth table, data latch timing and edges of the glue
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and inputs through transistor inverters
* ------------------------------------------------------------------------------

Vdd     vdd 0 {vdd}
Vddg    vddg 0 {vdd}

Ven     en_src 0 pwl(0n {vdd} 85n {vdd} 85.1n {0} 205n {0} 205.1n {vdd} 215n {vdd} 215.1n {0})
XIenP en_in en_src vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.487 as=0.487 pd=3.940 ps=3.940
XIenN en_in en_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.260 ps=2.260
Vcal    cal_src 0 pwl(0n {vdd} 45n {vdd} 45.1n {0} 85n {0} 85.1n {vdd} 125n {vdd} 125.1n {0} 165n {0}
+ 165.1n {vdd} 220n {vdd} 220.1n {0} 229.6n {0} 229.7n {vdd} 239.6n {vdd} 239.7n {0})
XIcalP cal_in cal_src vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.487 as=0.487 pd=3.940 ps=3.940
XIcalN cal_in cal_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.260 ps=2.260
Vsym    sym_src 0 pwl(0n {vdd} 8n {vdd} 8.1n {0} 13n {0} 13.1n {vdd} 18n {vdd} 18.1n {0} 23n {0}
+ 23.1n {vdd} 28n {vdd} 28.1n {0} 33n {0} 33.1n {vdd} 38n {vdd} 38.1n {0} 43n {0}
+ 43.1n {vdd} 48n {vdd} 48.1n {0} 53n {0} 53.1n {vdd} 58n {vdd} 58.1n {0} 63n {0}
+ 63.1n {vdd} 68n {vdd} 68.1n {0} 73n {0} 73.1n {vdd} 78n {vdd} 78.1n {0} 83n {0}
+ 83.1n {vdd} 88n {vdd} 88.1n {0} 93n {0} 93.1n {vdd} 98n {vdd} 98.1n {0} 103n {0}
+ 103.1n {vdd} 108n {vdd} 108.1n {0} 113n {0} 113.1n {vdd} 118n {vdd} 118.1n {0} 123n {0}
+ 123.1n {vdd} 128n {vdd} 128.1n {0} 133n {0} 133.1n {vdd} 138n {vdd} 138.1n {0} 143n {0}
+ 143.1n {vdd} 148n {vdd} 148.1n {0} 153n {0} 153.1n {vdd} 158n {vdd} 158.1n {0} 163n {0}
+ 163.1n {vdd} 168n {vdd} 168.1n {0} 173n {0} 173.1n {vdd} 178n {vdd} 178.1n {0} 183n {0}
+ 183.1n {vdd} 188n {vdd} 188.1n {0} 193n {0} 193.1n {vdd} 198n {vdd} 198.1n {0} 203n {0}
+ 203.1n {vdd} 208n {vdd} 208.1n {0} 213n {0} 213.1n {vdd} 228n {vdd} 228.1n {0} 233n {0}
+ 233.1n {vdd} 238n {vdd} 238.1n {0} 243n {0} 243.1n {vdd})
XIsymP sym_in sym_src vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.487 as=0.487 pd=3.940 ps=3.940
XIsymN sym_in sym_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.260 ps=2.260
Vdata   data_src 0 pwl(0n {vdd} 25n {vdd} 25.1n {0} 45n {0} 45.1n {vdd} 65n {vdd} 65.1n {0} 85n {0}
+ 85.1n {vdd} 105n {vdd} 105.1n {0} 125n {0} 125.1n {vdd} 145n {vdd} 145.1n {0} 165n {0}
+ 165.1n {vdd} 167.5n {vdd} 167.6n {0} 177.5n {0} 177.6n {vdd} 178n {vdd} 178.1n {0} 188n {0}
+ 188.1n {vdd} 189n {vdd} 189.1n {0} 190n {0} 190.1n {vdd} 198n {vdd} 198.1n {0})
XIdataP data_in data_src vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.487 as=0.487 pd=3.940 ps=3.940
XIdataN data_in data_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.260 ps=2.260
Vwin    win_src 0 pwl(0n {vdd} 18.5n {vdd} 18.6n {0} 21n {0} 21.1n {vdd} 38.5n {vdd} 38.6n {0} 41n {0}
+ 41.1n {vdd} 58.5n {vdd} 58.6n {0} 61n {0} 61.1n {vdd} 78.5n {vdd} 78.6n {0} 81n {0}
+ 81.1n {vdd} 98.5n {vdd} 98.6n {0} 101n {0} 101.1n {vdd} 118.5n {vdd} 118.6n {0} 121n {0}
+ 121.1n {vdd} 138.5n {vdd} 138.6n {0} 141n {0} 141.1n {vdd} 158.5n {vdd} 158.6n {0} 161n {0}
+ 161.1n {vdd} 168.5n {vdd} 168.6n {0} 171n {0} 171.1n {vdd} 178.5n {vdd} 178.6n {0} 181n {0}
+ 181.1n {vdd} 188.5n {vdd} 188.6n {0} 191n {0} 191.1n {vdd} 198.5n {vdd} 198.6n {0} 201n {0}
+ 201.1n {vdd} 208.5n {vdd} 208.6n {0} 211n {0} 211.1n {vdd} 228.5n {vdd} 228.6n {0} 231n {0}
+ 231.1n {vdd} 238.5n {vdd} 238.6n {0} 241n {0} 241.1n {vdd})
XIwinP win win_src vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.487 as=0.487 pd=3.940 ps=3.940
XIwinN win win_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.260 ps=2.260
Vcode0  code0_src 0 pwl(0n {vdd} 5n {vdd} 5.1n {0} 15n {0} 15.1n {vdd} 25n {vdd} 25.1n {0} 35n {0}
+ 35.1n {vdd} 45n {vdd} 45.1n {0} 55n {0} 55.1n {vdd} 65n {vdd} 65.1n {0} 75n {0}
+ 75.1n {vdd} 85n {vdd} 85.1n {0} 95n {0} 95.1n {vdd} 105n {vdd} 105.1n {0} 115n {0}
+ 115.1n {vdd} 125n {vdd} 125.1n {0} 135n {0} 135.1n {vdd} 145n {vdd} 145.1n {0} 155n {0}
+ 155.1n {vdd} 165n {vdd} 165.1n {0} 175n {0} 175.1n {vdd} 185n {vdd} 185.1n {0} 195n {0}
+ 195.1n {vdd} 205n {vdd} 205.1n {0})
XIcode0P code_in0 code0_src vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.487 as=0.487 pd=3.940 ps=3.940
XIcode0N code_in0 code0_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.260 ps=2.260
Vcode1  code1_src 0 pwl(0n {vdd} 5n {vdd} 5.1n {0} 25n {0} 25.1n {vdd} 45n {vdd} 45.1n {0} 65n {0}
+ 65.1n {vdd} 85n {vdd} 85.1n {0} 105n {0} 105.1n {vdd} 125n {vdd} 125.1n {0} 145n {0}
+ 145.1n {vdd} 175n {vdd} 175.1n {0} 195n {0} 195.1n {vdd} 205n {vdd} 205.1n {0})
XIcode1P code_in1 code1_src vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.487 as=0.487 pd=3.940 ps=3.940
XIcode1N code_in1 code1_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.260 ps=2.260
Vcode2  code2_src 0 pwl(0n {vdd} 45n {vdd} 45.1n {0} 85n {0} 85.1n {vdd} 125n {vdd} 125.1n {0} 175n {0}
+ 175.1n {vdd} 185n {vdd} 185.1n {0} 195n {0} 195.1n {vdd} 205n {vdd} 205.1n {0})
XIcode2P code_in2 code2_src vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.487 as=0.487 pd=3.940 ps=3.940
XIcode2N code_in2 code2_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.260 ps=2.260
Vcode3  code3_src 0 pwl(0n {vdd} 15n {vdd} 15.1n {0} 25n {0} 25.1n {vdd} 35n {vdd} 35.1n {0} 55n {0}
+ 55.1n {vdd} 65n {vdd} 65.1n {0} 75n {0} 75.1n {vdd} 85n {vdd} 85.1n {0} 95n {0}
+ 95.1n {vdd} 105n {vdd} 105.1n {0} 115n {0} 115.1n {vdd} 135n {vdd} 135.1n {0} 145n {0}
+ 145.1n {vdd} 155n {vdd} 155.1n {0} 165n {0} 165.1n {vdd} 175n {vdd} 175.1n {0} 195n {0}
+ 195.1n {vdd} 205n {vdd} 205.1n {0})
XIcode3P code_in3 code3_src vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.487 as=0.487 pd=3.940 ps=3.940
XIcode3N code_in3 code3_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.260 ps=2.260
Vcode4  code4_src 0 pwl(0n {vdd} 25n {vdd} 25.1n {0} 55n {0} 55.1n {vdd} 75n {vdd} 75.1n {0} 95n {0}
+ 95.1n {vdd} 115n {vdd} 115.1n {0} 145n {0} 145.1n {vdd} 165n {vdd} 165.1n {0} 175n {0}
+ 175.1n {vdd} 185n {vdd} 185.1n {0} 195n {0} 195.1n {vdd} 205n {vdd} 205.1n {0})
XIcode4P code_in4 code4_src vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.487 as=0.487 pd=3.940 ps=3.940
XIcode4N code_in4 code4_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.260 ps=2.260

* ------------------------------------------------------------------------------
* Glue and the loads of its next stages
* ------------------------------------------------------------------------------

XDUT vddg 0 en_in cal_in sym_in data_in code_in0 code_in1 code_in2 code_in3 code_in4 win
+ en en_b ring_en ring_en_b drive_a drive_b sym c0 c1 c2 c3 c4 glue

* drive_a, drive_b: gate of a 60 um tail switch plus its wiring, about 150 fF
XTa 0 drive_a 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=12 ad=4.35 as=5.22 pd=70.4 ps=84.5
CTa drive_a 0 30f
XTb 0 drive_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=12 ad=4.35 as=5.22 pd=70.4 ps=84.5
CTb drive_b 0 30f
* ring_en, ring_en_b, en, en_b: 40 fF of gates each; c0..c4: 10 fF; sym: window input
CL_ring_en ring_en 0 40f
CL_ring_en_b ring_en_b 0 40f
CL_en en 0 40f
CL_en_b en_b 0 40f
CL_c0 c0 0 10f
CL_c1 c1 0 10f
CL_c2 c2 0 10f
CL_c3 c3 0 10f
CL_c4 c4 0 10f
XLOADSYMP sym_load sym vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.487 as=0.487 pd=3.940 ps=3.940
XLOADSYMN sym_load sym 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.260 ps=2.260

.options method=gear
.save v(en) v(en_b) v(sym) v(ring_en) v(ring_en_b) v(drive_a) v(drive_b) v(c0) v(c1) v(c2) v(c3) v(c4)
.csparam vhalf = {vdd/2}
.csparam vlo   = {vdd*0.1}
.csparam vhi   = {vdd*0.9}

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Truth table and latch: outputs at two points in every slot
* ------------------------------------------------------------------------------

* Slots 0 to 15 step through en, cal, data and win; 16 to 19 move data
* 0.5 ns before, at and after the rising edge of sym.
compose s_en values 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 0
compose s_cal values 0 0 0 0 1 1 1 1 0 0 0 0 1 1 1 1 0 0 0 0 0
compose s_win values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 1 1 1 1
compose s_dat values 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 1 0 1 0 1
compose s_code values 3 10 17 24 31 6 13 20 27 2 9 16 23 30 5 12 21 10 31 0 31
tran 5p 250n
linearize v(en) v(en_b) v(sym) v(ring_en) v(ring_en_b) v(drive_a) v(drive_b) v(c0) v(c1) v(c2) v(c3) v(c4)
let step = time[1]-time[0]
let vth = vhalf
let errors = 0
let k = 0
while k lt 21
  let t0 = 5e-9 + k*10e-9
  let ia = floor((t0 + 5.5e-9)/step + 0.5)
  let ib = floor((t0 + 7.5e-9)/step + 0.5)
  let e = s_en[$&k]
  let c = s_cal[$&k]
  let w = s_win[$&k]
  let d = s_dat[$&k]
  let ra = e*(c or w)
  let rb = e*c
  let da = e*w*(1-c)*d
  let db = e*w*(1-c)*(1-d)
  let bad = 0
  let bad = bad + ((v(ring_en)[$&ia] gt vth)  ne  ra) + ((v(ring_en_b)[$&ia] gt vth)  ne  1-ra)
  let bad = bad + ((v(ring_en)[$&ib] gt vth)  ne  rb) + ((v(ring_en_b)[$&ib] gt vth)  ne  1-rb)
  let bad = bad + ((v(drive_a)[$&ia] gt vth)  ne  da) + ((v(drive_b)[$&ia] gt vth)  ne  db)
  let bad = bad + (v(drive_a)[$&ib] gt vth) + (v(drive_b)[$&ib] gt vth)
  let bad = bad + ((v(en)[$&ia] gt vth)  ne  e) + ((v(en_b)[$&ia] gt vth)  ne  1-e) + (v(sym)[$&ia] lt vth)
  let code = 0
  let code = code + 1*(v(c0)[$&ia] gt vth)
  let code = code + 2*(v(c1)[$&ia] gt vth)
  let code = code + 4*(v(c2)[$&ia] gt vth)
  let code = code + 8*(v(c3)[$&ia] gt vth)
  let code = code + 16*(v(c4)[$&ia] gt vth)
  let bad = bad + (code  ne  s_code[$&k])
  if bad gt 0
    echo "slot $&k: $&bad wrong outputs"
  end
  let errors = errors + bad
  let k = k + 1
end
set nerr = "$&errors"
set nslot = "$&k"

* ------------------------------------------------------------------------------
* cal edge 1 ns into an open window
* ------------------------------------------------------------------------------

* Window from 228.6 ns opened with cal high, cal falls at 229.6 ns: no drive.
* Window from 238.6 ns opened with cal low, cal rises at 239.6 ns: drive_a
* stays high to the end of the window, drive_b stays low.
let window_errors = 0
let ia = floor(228.6e-9/step + 0.5)
let ib = floor(231.5e-9/step + 0.5)
let drive_max = vecmax(v(drive_a)[$&ia,$&ib])
let window_errors = window_errors + (drive_max gt vth)
let drive_max = vecmax(v(drive_b)[$&ia,$&ib])
let window_errors = window_errors + (drive_max gt vth)
let ib = floor(230.9e-9/step + 0.5)
let ring_min = vecmin(v(ring_en)[$&ia,$&ib])
let window_errors = window_errors + (ring_min lt vth)
let ia = floor(239.3e-9/step + 0.5)
let ib = floor(240.9e-9/step + 0.5)
let drive_min = vecmin(v(drive_a)[$&ia,$&ib])
let window_errors = window_errors + (drive_min lt vth)
let drive_max = vecmax(v(drive_b)[$&ia,$&ib])
let window_errors = window_errors + (drive_max gt vth)
let ring_min = vecmin(v(ring_en)[$&ia,$&ib])
let window_errors = window_errors + (ring_min lt vth)
set nwin = "$&window_errors"

* ------------------------------------------------------------------------------
* Edges, 10 to 90 percent, first of each kind
* ------------------------------------------------------------------------------

setplot tran1

* A failed .meas keeps its old value, so each one is preset to -1.
let ring_en_rise = -1
meas tran ring_en_rise trig v(ring_en) val=$&vlo rise=1 targ v(ring_en) val=$&vhi rise=1
let ring_en_fall = -1
meas tran ring_en_fall trig v(ring_en) val=$&vhi fall=1 targ v(ring_en) val=$&vlo fall=1
let ring_en_b_rise = -1
meas tran ring_en_b_rise trig v(ring_en_b) val=$&vlo rise=1 targ v(ring_en_b) val=$&vhi rise=1
let ring_en_b_fall = -1
meas tran ring_en_b_fall trig v(ring_en_b) val=$&vhi fall=1 targ v(ring_en_b) val=$&vlo fall=1
let drive_a_rise = -1
meas tran drive_a_rise trig v(drive_a) val=$&vlo rise=1 targ v(drive_a) val=$&vhi rise=1
let drive_a_fall = -1
meas tran drive_a_fall trig v(drive_a) val=$&vhi fall=1 targ v(drive_a) val=$&vlo fall=1
let drive_b_rise = -1
meas tran drive_b_rise trig v(drive_b) val=$&vlo rise=1 targ v(drive_b) val=$&vhi rise=1
let drive_b_fall = -1
meas tran drive_b_fall trig v(drive_b) val=$&vhi fall=1 targ v(drive_b) val=$&vlo fall=1
let en_rise = -1
meas tran en_rise trig v(en) val=$&vlo rise=1 targ v(en) val=$&vhi rise=1
let en_fall = -1
meas tran en_fall trig v(en) val=$&vhi fall=1 targ v(en) val=$&vlo fall=1
let en_b_rise = -1
meas tran en_b_rise trig v(en_b) val=$&vlo rise=1 targ v(en_b) val=$&vhi rise=1
let en_b_fall = -1
meas tran en_b_fall trig v(en_b) val=$&vhi fall=1 targ v(en_b) val=$&vlo fall=1
let sym_rise = -1
meas tran sym_rise trig v(sym) val=$&vlo rise=1 targ v(sym) val=$&vhi rise=1
let sym_fall = -1
meas tran sym_fall trig v(sym) val=$&vhi fall=1 targ v(sym) val=$&vlo fall=1
let c0_rise = -1
meas tran c0_rise trig v(c0) val=$&vlo rise=1 targ v(c0) val=$&vhi rise=1
let c0_fall = -1
meas tran c0_fall trig v(c0) val=$&vhi fall=1 targ v(c0) val=$&vlo fall=1

* Skew of ring_en_b behind ring_en, and sym to drive_a
let skew = -1
meas tran skew trig v(ring_en) val=$&vhalf rise=1 targ v(ring_en_b) val=$&vhalf fall=1

* ------------------------------------------------------------------------------
* Results
* ------------------------------------------------------------------------------

set fails = 0
let emax = 0
if ring_en_rise lt 0
  echo "glue: ring_en_rise has no value"
  set fails = 1
end
let emax = max(emax, ring_en_rise)
if ring_en_fall lt 0
  echo "glue: ring_en_fall has no value"
  set fails = 1
end
let emax = max(emax, ring_en_fall)
if ring_en_b_rise lt 0
  echo "glue: ring_en_b_rise has no value"
  set fails = 1
end
let emax = max(emax, ring_en_b_rise)
if ring_en_b_fall lt 0
  echo "glue: ring_en_b_fall has no value"
  set fails = 1
end
let emax = max(emax, ring_en_b_fall)
if drive_a_rise lt 0
  echo "glue: drive_a_rise has no value"
  set fails = 1
end
let emax = max(emax, drive_a_rise)
if drive_a_fall lt 0
  echo "glue: drive_a_fall has no value"
  set fails = 1
end
let emax = max(emax, drive_a_fall)
if drive_b_rise lt 0
  echo "glue: drive_b_rise has no value"
  set fails = 1
end
let emax = max(emax, drive_b_rise)
if drive_b_fall lt 0
  echo "glue: drive_b_fall has no value"
  set fails = 1
end
let emax = max(emax, drive_b_fall)
if en_rise lt 0
  echo "glue: en_rise has no value"
  set fails = 1
end
let emax = max(emax, en_rise)
if en_fall lt 0
  echo "glue: en_fall has no value"
  set fails = 1
end
let emax = max(emax, en_fall)
if en_b_rise lt 0
  echo "glue: en_b_rise has no value"
  set fails = 1
end
let emax = max(emax, en_b_rise)
if en_b_fall lt 0
  echo "glue: en_b_fall has no value"
  set fails = 1
end
let emax = max(emax, en_b_fall)
if sym_rise lt 0
  echo "glue: sym_rise has no value"
  set fails = 1
end
let emax = max(emax, sym_rise)
if sym_fall lt 0
  echo "glue: sym_fall has no value"
  set fails = 1
end
let emax = max(emax, sym_fall)
if c0_rise lt 0
  echo "glue: c0_rise has no value"
  set fails = 1
end
let emax = max(emax, c0_rise)
if c0_fall lt 0
  echo "glue: c0_fall has no value"
  set fails = 1
end
let emax = max(emax, c0_fall)
let emax_ps = emax*1e12
let ring_en_rise_ps = ring_en_rise*1e12
echo "ring_en_rise_ps = $&ring_en_rise_ps"
let ring_en_fall_ps = ring_en_fall*1e12
echo "ring_en_fall_ps = $&ring_en_fall_ps"
let ring_en_b_rise_ps = ring_en_b_rise*1e12
echo "ring_en_b_rise_ps = $&ring_en_b_rise_ps"
let ring_en_b_fall_ps = ring_en_b_fall*1e12
echo "ring_en_b_fall_ps = $&ring_en_b_fall_ps"
let drive_a_rise_ps = drive_a_rise*1e12
echo "drive_a_rise_ps = $&drive_a_rise_ps"
let drive_a_fall_ps = drive_a_fall*1e12
echo "drive_a_fall_ps = $&drive_a_fall_ps"
let drive_b_rise_ps = drive_b_rise*1e12
echo "drive_b_rise_ps = $&drive_b_rise_ps"
let drive_b_fall_ps = drive_b_fall*1e12
echo "drive_b_fall_ps = $&drive_b_fall_ps"
let skew_ps = skew*1e12
echo "edge_max_ps = $&emax_ps"
echo "ring_skew_ps = $&skew_ps"
echo "glue_errors = $nerr"
echo "glue_slots = $nslot"
echo "cal_in_window_errors = $nwin"
if $fails gt 0
  quit 1
end
quit 0
.endc
.end
