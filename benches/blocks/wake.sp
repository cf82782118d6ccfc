* wake.sp : bias settling of blep_tx after en rises
* ==============================================================================

.include benches/fixture.spice
.include spice/core.spice
.include spice/blep_tx.spice

* ------------------------------------------------------------------------------
* Supply, reference and loads
* ------------------------------------------------------------------------------
Vsup  vsup 0 {vdd}
Lsup  vsup vfeed 1n
Rsup  vfeed vdd_macro 0.5
Iref  vsup ibias {ibias_ua*1u}
Rload txp txn 50
Xdiv  div vsup 0 dff_load

Xtx vdd_macro 0 en ibias cal code0 code1 code2 code3 code4 sym data div txp txn blep_tx

* ------------------------------------------------------------------------------
* en rises at 10 ns at mid code; cal stays low and no symbol comes, so the
* ring stays held and only the bias network moves
* ------------------------------------------------------------------------------
Ven   en_s   0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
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
* Settling of the starving gate to within 0.2 mV of its value 3 us later,
* about 0.2 % of the ring current
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(xtx.xcore.pbias) v(ibias)
tran 100p 3u 0 1n
meas tran final avg v(xtx.xcore.pbias) from=2.9u to=3u
let band = 0.2e-3
let upper = final + band
let lower = final - band
let from_above = -1
let from_below = -1
meas tran from_above when v(xtx.xcore.pbias)=upper fall=last
meas tran from_below when v(xtx.xcore.pbias)=lower rise=last
if from_above < 0 and from_below < 0
  echo "wake: the starving gate never enters its band"
  quit 1
end
let settled = max(from_above, from_below)
let wake_ns = (settled - 10e-9) * 1e9
let gate_v = final
echo "gate_v = $&gate_v"
echo "wake_ns = $&wake_ns"
quit 0
.endc
.end
