* ring_burst.sp : ring bursts against its continuous frequency
* ==============================================================================

Xdac  vdd 0 en en_b ibias c0 c1 c2 c3 c4 pbias dac
Xring vdd 0 en_b ring_en ring_en_b pbias p1 n1 p2 n2 vr ring

* next stages, as in ring_sweep.sp
Xq1p q1 p1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
Xq1n q1 p1 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
Xq2p q2 n1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
Xq2n q2 n1 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
Xb1p b1 p2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
Xb1n b1 p2 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
Xb2p b2 n2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
Xb2n b2 n2 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
Cq1 q1 0 10f
Cq2 q2 0 10f
Cb1 b1 0 30f
Cb2 b2 0 30f

Vdd vdd 0 {vdd}
Iref 0 ibias {ibias_ua*1u}
Ven en 0 {vdd}
Venb en_b 0 0
Vc0 c0 0 0
Vc1 c1 0 {vdd}
Vc2 c2 0 {vdd}
Vc3 c3 0 0
Vc4 c4 0 {vdd}
Vre ring_en 0 pulse(0 {vdd} 5n 50p 50p 2.2n 20n)
Vreb ring_en_b 0 pulse({vdd} 0 5n 50p 50p 2.2n 20n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 50n
meas tran t1 when v(p2)=v(n2) cross=3 from=25n
meas tran t2 when v(p2)=v(n2) cross=15 from=25n
let fb = 6/(t2-t1)/1e9
meas tran ihold avg i(Vdd) from=10n to=24n
meas tran iburst avg i(Vdd) from=25n to=27.2n
echo "f_burst_ghz = $&fb"
let hold_ua = -ihold * 1e6
let burst_ma = -iburst * 1e3
echo "ihold_ua = $&hold_ua"
echo "iburst_ma = $&burst_ma"
wrdata burst.txt v(p2) v(n2) v(vr) v(pbias)
.endc
.end
