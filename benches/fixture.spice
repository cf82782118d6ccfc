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
* div load: the D input stage of sky130_fd_sc_hd__dfxtp_1
* ------------------------------------------------------------------------------
.subckt dff_load d vdd vss
Xp m d vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xn m d vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cm m vss 2f
.ends dff_load
