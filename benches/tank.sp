* tank.sp : driver tail current and tank capacitance at 4 GHz
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
* The core carries the ibias diode that the driver's tail mirror copies; its
* ring is held. The supply is ideal here, so the AC run sees the tank alone.
Vsup  vsup 0 {vdd}
Iref  vsup ibias {ibias_ua*1u}
Xcore vsup 0 high low low high ibias low low low low low p1 n1 p2c n2c vr core

* ------------------------------------------------------------------------------
* Driver with one tail on, into the shaper and 50 ohm
* ------------------------------------------------------------------------------
* Every driver input is held through a bench inverter: ring_en, drive_a and
* p2 high, so the tail current flows through the txp coil alone.
Vhigh high_s 0 0
Vlow  low_s  0 {vdd}
Xhigh high_s high vsup 0 bench_inv
Xlow  low_s  low  vsup 0 bench_inv
Xdrv  vsup 0 high low high low ibias high low high low txp txn driver
Vtail vsup vtank 0
Xtank vtank txp txn shaper
Rload txp txn 50
Idrv  txn txp dc 0 ac 1

* ------------------------------------------------------------------------------
* Shaper and 50 ohm alone
* ------------------------------------------------------------------------------
Xbare vsup txp_bare txn_bare shaper
Rbare txp_bare txn_bare 50
Ibare txn_bare txp_bare dc 0 ac 1

* ------------------------------------------------------------------------------
* Tail current, then differential impedance at 4 GHz
* ------------------------------------------------------------------------------
.options klu rshunt=1e10
.control
set num_threads=1
op
let tail_ma = i(vtail)*1e3
echo "point tail_ma = $&tail_ma"
ac lin 1 4g 4g
let driven = v(txp)-v(txn)
let bare = v(txp_bare)-v(txn_bare)
let driven_re = real(driven)
let driven_im = imag(driven)
let bare_re = real(bare)
let bare_im = imag(bare)
let hertz = real(frequency)
echo "point freq_hz = $&hertz driven_re = $&driven_re driven_im = $&driven_im bare_re = $&bare_re bare_im = $&bare_im"
.endc
.end
