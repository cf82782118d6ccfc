v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shaper.sch  output tank} -400 -520 0 0 0.5 0.5 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -410 0 0 {name=p2 lab=txp}
C {iopin.sym} -400 -380 0 0 {name=p3 lab=txn}
C {ind.sym} 0 -200 0 0 {name=L1 value=0.23n m=1}
C {lab_pin.sym} 0 -230 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -170 0 1 {name=l2 sig_type=std_logic lab=cp}
T {coil model: half of the 0.46 nH coil} 40 -155 0 0 0.2 0.2 {}
C {res.sym} 360 -200 0 0 {name=R1 value=0.578 m=1}
C {lab_pin.sym} 360 -230 0 1 {name=l3 sig_type=std_logic lab=cp}
C {lab_pin.sym} 360 -170 0 1 {name=l4 sig_type=std_logic lab=txp}
T {coil model: series loss for Q = 10 at 4 GHz} 400 -155 0 0 0.2 0.2 {}
C {ind.sym} 720 -200 0 0 {name=L2 value=0.23n m=1}
C {lab_pin.sym} 720 -230 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -170 0 1 {name=l6 sig_type=std_logic lab=cn}
T {coil model: half of the 0.46 nH coil} 760 -155 0 0 0.2 0.2 {}
C {res.sym} 1080 -200 0 0 {name=R2 value=0.578 m=1}
C {lab_pin.sym} 1080 -230 0 1 {name=l7 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1080 -170 0 1 {name=l8 sig_type=std_logic lab=txn}
T {coil model: series loss for Q = 10 at 4 GHz} 1120 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 -200 0 0 {name=C1 W=41.7 L=41.7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1440 -230 0 1 {name=l9 sig_type=std_logic lab=txp}
C {lab_pin.sym} 1440 -170 0 1 {name=l10 sig_type=std_logic lab=txn}
T {3.5 pF; with the driver drains, 4.0 GHz} 1480 -155 0 0 0.2 0.2 {}
