* ==============================================================================
* fixture.spice : bench drivers and loads around blep_tx
* ==============================================================================

* ------------------------------------------------------------------------------
* Input driver: restores the 100 ps source edge through a real gate
* ------------------------------------------------------------------------------
.subckt bench_inv a y vdd vss
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn y a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_inv

* ------------------------------------------------------------------------------
* Every digital pin of blep_tx, each behind a bench_inv
* ------------------------------------------------------------------------------
.subckt bench_pins en_s cal_s sym_s data_s c0_s c1_s c2_s c3_s c4_s
+ en cal sym data code0 code1 code2 code3 code4 vdd vss
Xen   en_s   en    vdd vss bench_inv
Xcal  cal_s  cal   vdd vss bench_inv
Xsym  sym_s  sym   vdd vss bench_inv
Xdata data_s data  vdd vss bench_inv
Xc0   c0_s   code0 vdd vss bench_inv
Xc1   c1_s   code1 vdd vss bench_inv
Xc2   c2_s   code2 vdd vss bench_inv
Xc3   c3_s   code3 vdd vss bench_inv
Xc4   c4_s   code4 vdd vss bench_inv
.ends bench_pins

* ------------------------------------------------------------------------------
* div load: the D input stage of sky130_fd_sc_hd__dfxtp_1
* ------------------------------------------------------------------------------
.subckt dff_load d vdd vss
Xp m d vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xn m d vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cm m vss 2f
.ends dff_load
