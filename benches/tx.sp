* tx.sp : blep_tx bursts at one code, then division at code 31
* ==============================================================================

.param code=13
.param divmode=0
.param wake=30n
.param span=250n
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
* The host's reference current is drawn through the sensed supply
Iref  vfeed ibias {ibias_ua*1u}
Rload txp txn 50
Xdiv  div vsup 0 dff_load

Xtx vdd_macro 0 en ibias cal code0 code1 code2 code3 code4 sym data div txp txn blep_tx

* ------------------------------------------------------------------------------
* Inputs, each through an inverter, so every source is written inverted
* ------------------------------------------------------------------------------
* The operating point is the settled bias with en high and the ring held,
* the state that the wake-up time reaches. cal then runs the ring in
* calibration mode from 1 ns, as at the end of a search, and falls at wake.
* Symbols: 8 at 50 Mpulse/s from wake + 10 ns, 8 at 100 Mpulse/s from
* wake + 170 ns, data 1 1 0 0 1 0 1 0 in both.
Ven   en_s  0 0
Vcal  cal_s 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 {wake} 0 {wake+0.1n} {vdd*(1-divmode)})
Vsym sym_s 0 pwl(0 {vdd}
+ {wake+10n} {vdd} {wake+10.1n} 0      {wake+20n} 0 {wake+20.1n} {vdd}
+ {wake+30n} {vdd} {wake+30.1n} 0      {wake+40n} 0 {wake+40.1n} {vdd}
+ {wake+50n} {vdd} {wake+50.1n} 0      {wake+60n} 0 {wake+60.1n} {vdd}
+ {wake+70n} {vdd} {wake+70.1n} 0      {wake+80n} 0 {wake+80.1n} {vdd}
+ {wake+90n} {vdd} {wake+90.1n} 0      {wake+100n} 0 {wake+100.1n} {vdd}
+ {wake+110n} {vdd} {wake+110.1n} 0      {wake+120n} 0 {wake+120.1n} {vdd}
+ {wake+130n} {vdd} {wake+130.1n} 0      {wake+140n} 0 {wake+140.1n} {vdd}
+ {wake+150n} {vdd} {wake+150.1n} 0      {wake+160n} 0 {wake+160.1n} {vdd}
+ {wake+170n} {vdd} {wake+170.1n} 0      {wake+175n} 0 {wake+175.1n} {vdd}
+ {wake+180n} {vdd} {wake+180.1n} 0      {wake+185n} 0 {wake+185.1n} {vdd}
+ {wake+190n} {vdd} {wake+190.1n} 0      {wake+195n} 0 {wake+195.1n} {vdd}
+ {wake+200n} {vdd} {wake+200.1n} 0      {wake+205n} 0 {wake+205.1n} {vdd}
+ {wake+210n} {vdd} {wake+210.1n} 0      {wake+215n} 0 {wake+215.1n} {vdd}
+ {wake+220n} {vdd} {wake+220.1n} 0      {wake+225n} 0 {wake+225.1n} {vdd}
+ {wake+230n} {vdd} {wake+230.1n} 0      {wake+235n} 0 {wake+235.1n} {vdd}
+ {wake+240n} {vdd} {wake+240.1n} 0      {wake+245n} 0 {wake+245.1n} {vdd})
Vdata data_s 0 pwl(0 {vdd}
+ {wake+2n} {vdd} {wake+2.1n} 0         {wake+42n} 0 {wake+42.1n} {vdd}
+ {wake+82n} {vdd} {wake+82.1n} 0         {wake+102n} 0 {wake+102.1n} {vdd}
+ {wake+122n} {vdd} {wake+122.1n} 0         {wake+142n} 0 {wake+142.1n} {vdd}
+ {wake+167n} {vdd} {wake+167.1n} 0         {wake+187n} 0 {wake+187.1n} {vdd}
+ {wake+207n} {vdd} {wake+207.1n} 0         {wake+217n} 0 {wake+217.1n} {vdd}
+ {wake+227n} {vdd} {wake+227.1n} 0         {wake+237n} 0 {wake+237.1n} {vdd})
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
.csparam stop_bursts = {wake+span}
* 10 Gohm from every node to ground (0.2 nA at most) for a quick operating point.
* The burst run's time step is capped at 10 ps. With 20 ps the ring's phase
* error put single bursts up to 1.5 % below a 5 ps run and scattered them by
* 0.7 %; 10 ps with trtol=15 reads 0.3 % below it.
.options klu rshunt=1e10 trtol=15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
save v(xtx.p2) v(xtx.n2) v(xtx.ring_en) v(txp) v(txn) v(sym) v(data) v(vsup) i(vsense)
tran 5p $&stop_bursts 0 10p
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
