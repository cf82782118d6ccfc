* tx.sp : blep_tx bursts at one code, then division at code 31
* ==============================================================================

.param code=13
.param divmode=0
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

* ------------------------------------------------------------------------------
* Supply, reference and loads
* ------------------------------------------------------------------------------
Vsup  vsup 0 {vdd}
Lsup  vsup vcoil 1n
Vsense vcoil vfeed 0
Rsup  vfeed vdd_macro 0.5
Iref  vsup ibias {ibias_ua*1u}
Rload txp txn 50
Xdiv  div vsup 0 dff_load

Xtx vdd_macro 0 en ibias cal code0 code1 code2 code3 code4 sym data div txp txn blep_tx

* ------------------------------------------------------------------------------
* Inputs, each through an inverter, so every source is written inverted
* ------------------------------------------------------------------------------
* symbols: 8 at 50 Mpulse/s from 10 ns, 8 at 100 Mpulse/s from 170 ns
* data 1 1 0 0 1 0 1 0 in both, set while sym is low
Ven   en_s  0 0
Vcal  cal_s 0 pwl(0 {vdd} 0.2n {vdd} 0.3n {vdd*(1-divmode)})
Vsym sym_s 0 pwl(0 {vdd}
+ 10n {vdd} 10.1n 0      20n 0 20.1n {vdd}
+ 30n {vdd} 30.1n 0      40n 0 40.1n {vdd}
+ 50n {vdd} 50.1n 0      60n 0 60.1n {vdd}
+ 70n {vdd} 70.1n 0      80n 0 80.1n {vdd}
+ 90n {vdd} 90.1n 0      100n 0 100.1n {vdd}
+ 110n {vdd} 110.1n 0    120n 0 120.1n {vdd}
+ 130n {vdd} 130.1n 0    140n 0 140.1n {vdd}
+ 150n {vdd} 150.1n 0    160n 0 160.1n {vdd}
+ 170n {vdd} 170.1n 0    175n 0 175.1n {vdd}
+ 180n {vdd} 180.1n 0    185n 0 185.1n {vdd}
+ 190n {vdd} 190.1n 0    195n 0 195.1n {vdd}
+ 200n {vdd} 200.1n 0    205n 0 205.1n {vdd}
+ 210n {vdd} 210.1n 0    215n 0 215.1n {vdd}
+ 220n {vdd} 220.1n 0    225n 0 225.1n {vdd}
+ 230n {vdd} 230.1n 0    235n 0 235.1n {vdd}
+ 240n {vdd} 240.1n 0    245n 0 245.1n {vdd})
Vdata data_s 0 pwl(0 {vdd}
+ 2n {vdd} 2.1n 0         42n 0 42.1n {vdd}
+ 82n {vdd} 82.1n 0       102n 0 102.1n {vdd}
+ 122n {vdd} 122.1n 0     142n 0 142.1n {vdd}
+ 167n {vdd} 167.1n 0     187n 0 187.1n {vdd}
+ 207n {vdd} 207.1n 0     217n 0 217.1n {vdd}
+ 227n {vdd} 227.1n 0     237n 0 237.1n {vdd})
Vc0   c0_s  0 {vdd*(1-bit0)}
Vc1   c1_s  0 {vdd*(1-bit1)}
Vc2   c2_s  0 {vdd*(1-bit2)}
Vc3   c3_s  0 {vdd*(1-bit3)}
Vc4   c4_s  0 {vdd*(1-bit4)}
Xpins en_s cal_s sym_s data_s c0_s c1_s c2_s c3_s c4_s
+ en cal sym data code0 code1 code2 code3 code4 vsup 0 bench_pins

* ------------------------------------------------------------------------------
* Bursts at the picked code, then code 31 in calibration mode
* ------------------------------------------------------------------------------
.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(xtx.p2) v(xtx.n2) v(xtx.ring_en) v(txp) v(txn) v(sym) v(data) v(vsup) i(vsense)
tran 5p 250n 0 20p
wrdata tx_bursts.txt v(xtx.p2) v(xtx.n2) v(xtx.ring_en) v(txp) v(txn) v(sym) v(data) v(vsup) i(vsense)
destroy all
save v(xtx.p1) v(xtx.n1) v(div)
alterparam code = 31
alterparam divmode = 1
reset
tran 5p 30n
wrdata tx_division.txt v(xtx.p1) v(xtx.n1) v(div)
.endc
.end
