* burst.sp : blep_tx, one burst at one code, for the window length
* ==============================================================================

.param code=12
.param stop=7n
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
* The whole macro runs, so win drives the glue and the window mirrors the
* core's ibias diode as in use. en high, cal low and data high; sym rises at
* 1 ns and stays high, as in a 50 Mpulse/s symbol, so win closes on its own.
Ven   en_s   0 0
Vcal  cal_s  0 {vdd}
Vsym  sym_s  0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
Vdata data_s 0 0
Vc0   c0_s   0 {vdd*(1-bit0)}
Vc1   c1_s   0 {vdd*(1-bit1)}
Vc2   c2_s   0 {vdd*(1-bit2)}
Vc3   c3_s   0 {vdd*(1-bit3)}
Vc4   c4_s   0 {vdd*(1-bit4)}
Xpins en_s cal_s sym_s data_s c0_s c1_s c2_s c3_s c4_s
+ en cal sym data code0 code1 code2 code3 code4 vsup 0 bench_pins

* ------------------------------------------------------------------------------
* Window after the symbol edge
* ------------------------------------------------------------------------------
.csparam stop_time = {stop}
.options klu rshunt=1e10
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
save v(sym) v(xtx.win)
tran 5p $&stop_time 0 20p
wrdata burst.txt v(sym) v(xtx.win)
.endc
.end
