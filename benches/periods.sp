* periods.sp : blep_tx in calibration mode, prescaler periods at one code
* ==============================================================================

.param code=12
.param stop=90n
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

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
* Inputs, each through an inverter, so every source is written inverted
* ------------------------------------------------------------------------------
* en high and cal low at the operating point, so the ring is held with its
* bias settled; cal rises at 0.3 ns and the ring runs from there.
Ven   en_s   0 0
Vcal  cal_s  0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0)
Vsym  sym_s  0 {vdd}
Vdata data_s 0 {vdd}
Vc0   c0_s   0 {vdd*(1-bit0)}
Vc1   c1_s   0 {vdd*(1-bit1)}
Vc2   c2_s   0 {vdd*(1-bit2)}
Vc3   c3_s   0 {vdd*(1-bit3)}
Vc4   c4_s   0 {vdd*(1-bit4)}
Xpins en_s cal_s sym_s data_s c0_s c1_s c2_s c3_s c4_s
+ en cal sym data code0 code1 code2 code3 code4 vsup 0 bench_pins

* ------------------------------------------------------------------------------
* Ring start and div edges
* ------------------------------------------------------------------------------
* Options and time step as in sweep.sp, so both runs integrate the ring alike.
.csparam stop_time = {stop}
.options klu rshunt=1e10 trtol=15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
save v(div) v(xtx.p2) v(xtx.n2) v(xtx.ring_en)
tran 5p $&stop_time
wrdata periods.txt v(div) v(xtx.p2) v(xtx.n2) v(xtx.ring_en)
.endc
.end
