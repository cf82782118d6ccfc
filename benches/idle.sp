* idle.sp : supply current of blep_tx while disabled
* ==============================================================================

.include benches/fixture.spice
.include spice/blep_tx.spice

* ------------------------------------------------------------------------------
* Supply, reference and loads
* ------------------------------------------------------------------------------
Vsup  vsup 0 {vdd}
Lsup  vsup vcoil 1n
Vsense vcoil vfeed 0
Rsup  vfeed vdd_macro 0.5
* The host's reference current is drawn through the sensed supply
Iref  vfeed ibias {ibias_ua*1u}
Rload txp txn 50
Xdiv  div vsup 0 dff_load

Xtx vdd_macro 0 en ibias cal code0 code1 code2 code3 code4 sym data div txp txn blep_tx

* ------------------------------------------------------------------------------
* en low, every other input at rest, code at mid scale
* ------------------------------------------------------------------------------
Ven   en_s   0 {vdd}
Vcal  cal_s  0 {vdd}
Vsym  sym_s  0 {vdd}
Vdata data_s 0 {vdd}
Vc0   c0_s   0 {vdd}
Vc1   c1_s   0 {vdd}
Vc2   c2_s   0 {vdd}
Vc3   c3_s   0 {vdd}
Vc4   c4_s   0 0
Xpins en_s cal_s sym_s data_s c0_s c1_s c2_s c3_s c4_s
+ en cal sym data code0 code1 code2 code3 code4 vsup 0 bench_pins

* ------------------------------------------------------------------------------
* Current from a transient, never from the operating point alone
* ------------------------------------------------------------------------------
.control
set num_threads=1
save i(vsense)
tran 100p 200n
meas tran iavg avg i(vsense) from=150n to=200n
let current_ua = iavg * 1e6
echo "current_ua = $&current_ua"
.endc
.end
