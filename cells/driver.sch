v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {driver.sch  ring buffers, crossed pairs and switched tails} -400 -520 0 0 0.5 0.5 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -410 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -380 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -350 0 0 {name=p4 lab=en_b}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=nbias}
C {ipin.sym} -400 -290 0 0 {name=p6 lab=p2}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=n2}
C {ipin.sym} -400 -230 0 0 {name=p8 lab=drive_a}
C {ipin.sym} -400 -200 0 0 {name=p9 lab=drive_b}
C {iopin.sym} -400 -170 0 0 {name=p10 lab=txp}
C {iopin.sym} -400 -140 0 0 {name=p11 lab=txn}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=p2}
C {lab_pin.sym} 20 -170 0 1 {name=l3 sig_type=std_logic lab=b1p}
C {lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {weak p: threshold near 0.55 V, the middle of the ring swing} 40 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -200 0 0 {name=M2 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -230 0 1 {name=l5 sig_type=std_logic lab=b1p}
C {lab_pin.sym} 340 -200 0 0 {name=l6 sig_type=std_logic lab=p2}
C {lab_pin.sym} 380 -170 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {low Vt: the ring swings 0 to 1.1 V} 400 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -200 0 0 {name=M3 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -230 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 -200 0 0 {name=l10 sig_type=std_logic lab=n2}
C {lab_pin.sym} 740 -170 0 1 {name=l11 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 740 -200 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {weak p: threshold near 0.55 V, the middle of the ring swing} 760 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 -200 0 0 {name=M4 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 -230 0 1 {name=l13 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 1060 -200 0 0 {name=l14 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1100 -170 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 -200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {low Vt: the ring swings 0 to 1.1 V} 1120 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -200 0 0 {name=M7 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -230 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -200 0 0 {name=l18 sig_type=std_logic lab=b1p}
C {lab_pin.sym} 1460 -170 0 1 {name=l19 sig_type=std_logic lab=b2p}
C {lab_pin.sym} 1460 -200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {fanout 2 to 3 with the wire load} 1480 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=M8 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l21 sig_type=std_logic lab=b2p}
C {lab_pin.sym} 1780 -200 0 0 {name=l22 sig_type=std_logic lab=b1p}
C {lab_pin.sym} 1820 -170 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {fanout 2 to 3 with the wire load} 1840 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M9 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l26 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 20 30 0 1 {name=l27 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 20 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {fanout 2 to 3 with the wire load} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M10 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l29 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 340 0 0 0 {name=l30 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 380 30 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 0 0 1 {name=l32 sig_type=std_logic lab=vss}
T {fanout 2 to 3 with the wire load} 400 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M11 L=0.15 W=16.0 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=l34 sig_type=std_logic lab=b2p}
C {lab_pin.sym} 740 30 0 1 {name=l35 sig_type=std_logic lab=b3p}
C {lab_pin.sym} 740 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {fanout 2 to 3 with the wire load} 760 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=M12 L=0.15 W=8.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l37 sig_type=std_logic lab=b3p}
C {lab_pin.sym} 1060 0 0 0 {name=l38 sig_type=std_logic lab=b2p}
C {lab_pin.sym} 1100 30 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 0 0 1 {name=l40 sig_type=std_logic lab=vss}
T {fanout 2 to 3 with the wire load} 1120 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=M13 L=0.15 W=16.0 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l42 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 1460 30 0 1 {name=l43 sig_type=std_logic lab=b3n}
C {lab_pin.sym} 1460 0 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {fanout 2 to 3 with the wire load} 1480 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M14 L=0.15 W=8.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l45 sig_type=std_logic lab=b3n}
C {lab_pin.sym} 1780 0 0 0 {name=l46 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 1820 30 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l48 sig_type=std_logic lab=vss}
T {fanout 2 to 3 with the wire load} 1840 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M15 L=0.15 W=32.0 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l50 sig_type=std_logic lab=b3p}
C {lab_pin.sym} 20 230 0 1 {name=l51 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 200 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {drives 0.1 pF of pair gates} 40 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 200 0 0 {name=M16 L=0.15 W=16.0 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 170 0 1 {name=l53 sig_type=std_logic lab=gp}
C {lab_pin.sym} 340 200 0 0 {name=l54 sig_type=std_logic lab=b3p}
C {lab_pin.sym} 380 230 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 200 0 1 {name=l56 sig_type=std_logic lab=vss}
T {drives 0.1 pF of pair gates} 400 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=M17 L=0.15 W=32.0 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 200 0 0 {name=l58 sig_type=std_logic lab=b3n}
C {lab_pin.sym} 740 230 0 1 {name=l59 sig_type=std_logic lab=gn}
C {lab_pin.sym} 740 200 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {drives 0.1 pF of pair gates} 760 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 200 0 0 {name=M18 L=0.15 W=16.0 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 170 0 1 {name=l61 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1060 200 0 0 {name=l62 sig_type=std_logic lab=b3n}
C {lab_pin.sym} 1100 230 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 200 0 1 {name=l64 sig_type=std_logic lab=vss}
T {drives 0.1 pF of pair gates} 1120 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 200 0 0 {name=M30 L=0.15 W=24 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 170 0 1 {name=l65 sig_type=std_logic lab=txp}
C {lab_pin.sym} 1420 200 0 0 {name=l66 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1460 230 0 1 {name=l67 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1460 200 0 1 {name=l68 sig_type=std_logic lab=vss}
T {pair A; tail node near 0.3 V at 7 mA} 1480 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M31 L=0.15 W=24 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l69 sig_type=std_logic lab=txn}
C {lab_pin.sym} 1780 200 0 0 {name=l70 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1820 230 0 1 {name=l71 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1820 200 0 1 {name=l72 sig_type=std_logic lab=vss}
T {pair A; tail node near 0.3 V at 7 mA} 1840 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M32 L=0.15 W=24 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l73 sig_type=std_logic lab=txp}
C {lab_pin.sym} -20 400 0 0 {name=l74 sig_type=std_logic lab=gn}
C {lab_pin.sym} 20 430 0 1 {name=l75 sig_type=std_logic lab=tb}
C {lab_pin.sym} 20 400 0 1 {name=l76 sig_type=std_logic lab=vss}
T {pair B, crossed; same as pair A} 40 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 400 0 0 {name=M33 L=0.15 W=24 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 370 0 1 {name=l77 sig_type=std_logic lab=txn}
C {lab_pin.sym} 340 400 0 0 {name=l78 sig_type=std_logic lab=gp}
C {lab_pin.sym} 380 430 0 1 {name=l79 sig_type=std_logic lab=tb}
C {lab_pin.sym} 380 400 0 1 {name=l80 sig_type=std_logic lab=vss}
T {pair B, crossed; same as pair A} 400 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=M34 L=0.15 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 370 0 1 {name=l81 sig_type=std_logic lab=ta}
C {lab_pin.sym} 700 400 0 0 {name=l82 sig_type=std_logic lab=drive_a}
C {lab_pin.sym} 740 430 0 1 {name=l83 sig_type=std_logic lab=ma}
C {lab_pin.sym} 740 400 0 1 {name=l84 sig_type=std_logic lab=vss}
T {tail switch; gate about 0.1 pF} 760 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 400 0 0 {name=M35 L=0.5 W=292 nf=73 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 370 0 1 {name=l85 sig_type=std_logic lab=ma}
C {lab_pin.sym} 1060 400 0 0 {name=l86 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1100 430 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 400 0 1 {name=l88 sig_type=std_logic lab=vss}
T {7 mA, 73 units of the 100 uA diode} 1120 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 400 0 0 {name=M36 L=0.15 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 370 0 1 {name=l89 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1420 400 0 0 {name=l90 sig_type=std_logic lab=drive_b}
C {lab_pin.sym} 1460 430 0 1 {name=l91 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1460 400 0 1 {name=l92 sig_type=std_logic lab=vss}
T {tail switch; gate about 0.1 pF} 1480 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=M37 L=0.5 W=292 nf=73 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l93 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1780 400 0 0 {name=l94 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1820 430 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 400 0 1 {name=l96 sig_type=std_logic lab=vss}
T {7 mA, 73 units of the 100 uA diode} 1840 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M40 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l97 sig_type=std_logic lab=l1}
C {lab_pin.sym} -20 600 0 0 {name=l98 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 630 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l100 sig_type=std_logic lab=vss}
T {10 uA, 1:1 with the nbias diode} 40 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 600 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 570 0 1 {name=l101 sig_type=std_logic lab=pd}
C {lab_pin.sym} 340 600 0 0 {name=l102 sig_type=std_logic lab=en}
C {lab_pin.sym} 380 630 0 1 {name=l103 sig_type=std_logic lab=l1}
C {lab_pin.sym} 380 600 0 1 {name=l104 sig_type=std_logic lab=vss}
T {cuts the mirror when disabled} 400 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 0 {name=M42 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 570 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 600 0 0 {name=l106 sig_type=std_logic lab=pd}
C {lab_pin.sym} 740 630 0 1 {name=l107 sig_type=std_logic lab=pd}
C {lab_pin.sym} 740 600 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {10 uA diode; L=1 for matching} 760 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 600 0 0 {name=M43 L=1 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 570 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 600 0 0 {name=l110 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1100 630 0 1 {name=l111 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1100 600 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {10 units, 100 uA standing leg} 1120 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 600 0 0 {name=M44 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 570 0 1 {name=l113 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1420 600 0 0 {name=l114 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1460 630 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 600 0 1 {name=l116 sig_type=std_logic lab=vss}
T {100 uA diode, one tail unit} 1480 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=M45 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 600 0 0 {name=l118 sig_type=std_logic lab=en}
C {lab_pin.sym} 1820 630 0 1 {name=l119 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1820 600 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {parks pd at vdd when disabled} 1840 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M46 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l121 sig_type=std_logic lab=nt}
C {lab_pin.sym} -20 800 0 0 {name=l122 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 830 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l124 sig_type=std_logic lab=vss}
T {parks the tail gates when disabled} 40 845 0 0 0.2 0.2 {}
C {capa.sym} 360 800 0 0 {name=C1 value=5f m=1}
C {lab_pin.sym} 360 770 0 1 {name=l125 sig_type=std_logic lab=b1p}
C {lab_pin.sym} 360 830 0 1 {name=l126 sig_type=std_logic lab=vss}
T {est. wire load} 400 845 0 0 0.2 0.2 {}
C {capa.sym} 720 800 0 0 {name=C2 value=5f m=1}
C {lab_pin.sym} 720 770 0 1 {name=l127 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 720 830 0 1 {name=l128 sig_type=std_logic lab=vss}
T {est. wire load} 760 845 0 0 0.2 0.2 {}
C {capa.sym} 1080 800 0 0 {name=C3 value=5f m=1}
C {lab_pin.sym} 1080 770 0 1 {name=l129 sig_type=std_logic lab=b2p}
C {lab_pin.sym} 1080 830 0 1 {name=l130 sig_type=std_logic lab=vss}
T {est. wire load} 1120 845 0 0 0.2 0.2 {}
C {capa.sym} 1440 800 0 0 {name=C4 value=5f m=1}
C {lab_pin.sym} 1440 770 0 1 {name=l131 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 1440 830 0 1 {name=l132 sig_type=std_logic lab=vss}
T {est. wire load} 1480 845 0 0 0.2 0.2 {}
C {capa.sym} 1800 800 0 0 {name=C5 value=5f m=1}
C {lab_pin.sym} 1800 770 0 1 {name=l133 sig_type=std_logic lab=b3p}
C {lab_pin.sym} 1800 830 0 1 {name=l134 sig_type=std_logic lab=vss}
T {est. wire load} 1840 845 0 0 0.2 0.2 {}
C {capa.sym} 0 1000 0 0 {name=C6 value=5f m=1}
C {lab_pin.sym} 0 970 0 1 {name=l135 sig_type=std_logic lab=b3n}
C {lab_pin.sym} 0 1030 0 1 {name=l136 sig_type=std_logic lab=vss}
T {est. wire load} 40 1045 0 0 0.2 0.2 {}
C {capa.sym} 360 1000 0 0 {name=C7 value=5f m=1}
C {lab_pin.sym} 360 970 0 1 {name=l137 sig_type=std_logic lab=gp}
C {lab_pin.sym} 360 1030 0 1 {name=l138 sig_type=std_logic lab=vss}
T {est. wire load} 400 1045 0 0 0.2 0.2 {}
C {capa.sym} 720 1000 0 0 {name=C8 value=5f m=1}
C {lab_pin.sym} 720 970 0 1 {name=l139 sig_type=std_logic lab=gn}
C {lab_pin.sym} 720 1030 0 1 {name=l140 sig_type=std_logic lab=vss}
T {est. wire load} 760 1045 0 0 0.2 0.2 {}
C {capa.sym} 1080 1000 0 0 {name=C9 value=5f m=1}
C {lab_pin.sym} 1080 970 0 1 {name=l141 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1080 1030 0 1 {name=l142 sig_type=std_logic lab=vss}
T {est. wire load} 1120 1045 0 0 0.2 0.2 {}
C {capa.sym} 1440 1000 0 0 {name=C10 value=5f m=1}
C {lab_pin.sym} 1440 970 0 1 {name=l143 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1440 1030 0 1 {name=l144 sig_type=std_logic lab=vss}
T {est. wire load} 1480 1045 0 0 0.2 0.2 {}
C {capa.sym} 1800 1000 0 0 {name=C11 value=5f m=1}
C {lab_pin.sym} 1800 970 0 1 {name=l145 sig_type=std_logic lab=ma}
C {lab_pin.sym} 1800 1030 0 1 {name=l146 sig_type=std_logic lab=vss}
T {est. wire load} 1840 1045 0 0 0.2 0.2 {}
C {capa.sym} 0 1200 0 0 {name=C12 value=5f m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l147 sig_type=std_logic lab=mb}
C {lab_pin.sym} 0 1230 0 1 {name=l148 sig_type=std_logic lab=vss}
T {est. wire load} 40 1245 0 0 0.2 0.2 {}
C {capa.sym} 360 1200 0 0 {name=C13 value=5f m=1}
C {lab_pin.sym} 360 1170 0 1 {name=l149 sig_type=std_logic lab=l1}
C {lab_pin.sym} 360 1230 0 1 {name=l150 sig_type=std_logic lab=vss}
T {est. wire load} 400 1245 0 0 0.2 0.2 {}
C {capa.sym} 720 1200 0 0 {name=C14 value=5f m=1}
C {lab_pin.sym} 720 1170 0 1 {name=l151 sig_type=std_logic lab=pd}
C {lab_pin.sym} 720 1230 0 1 {name=l152 sig_type=std_logic lab=vss}
T {est. wire load} 760 1245 0 0 0.2 0.2 {}
C {capa.sym} 1080 1200 0 0 {name=C15 value=5f m=1}
C {lab_pin.sym} 1080 1170 0 1 {name=l153 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1080 1230 0 1 {name=l154 sig_type=std_logic lab=vss}
T {est. wire load} 1120 1245 0 0 0.2 0.2 {}
C {capa.sym} 1440 1200 0 0 {name=C16 value=5f m=1}
C {lab_pin.sym} 1440 1170 0 1 {name=l155 sig_type=std_logic lab=txp}
C {lab_pin.sym} 1440 1230 0 1 {name=l156 sig_type=std_logic lab=vss}
T {est. wire load} 1480 1245 0 0 0.2 0.2 {}
C {capa.sym} 1800 1200 0 0 {name=C17 value=5f m=1}
C {lab_pin.sym} 1800 1170 0 1 {name=l157 sig_type=std_logic lab=txn}
C {lab_pin.sym} 1800 1230 0 1 {name=l158 sig_type=std_logic lab=vss}
T {est. wire load} 1840 1245 0 0 0.2 0.2 {}
