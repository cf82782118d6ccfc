v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {driver.sch  ring restorers, crossed pairs and switched tails} -400 -520 0 0 0.5 0.5 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -410 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -380 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -350 0 0 {name=p4 lab=en_b}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=ring_en}
C {ipin.sym} -400 -290 0 0 {name=p6 lab=ring_en_b}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=nbias}
C {ipin.sym} -400 -230 0 0 {name=p8 lab=p2}
C {ipin.sym} -400 -200 0 0 {name=p9 lab=n2}
C {ipin.sym} -400 -170 0 0 {name=p10 lab=drive_a}
C {ipin.sym} -400 -140 0 0 {name=p11 lab=drive_b}
C {iopin.sym} -400 -110 0 0 {name=p12 lab=txp}
C {iopin.sym} -400 -80 0 0 {name=p13 lab=txn}
T {Restorers on p2 and n2, cut while the ring is held} -20 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MH1P L=0.15 W=16 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ring_en_b}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=hp}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {header, off while the ring is held; one a side, so no path joins the keepers} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MH1N L=0.15 W=16 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=ring_en_b}
C {lab_pin.sym} 380 30 0 1 {name=l7 sig_type=std_logic lab=hn}
C {lab_pin.sym} 380 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {as MH1P} 400 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MP1P L=0.15 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 sig_type=std_logic lab=hp}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=p2}
C {lab_pin.sym} 740 30 0 1 {name=l11 sig_type=std_logic lab=ap}
C {lab_pin.sym} 740 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {pulls up from the ring low level; trip near 0.8 V} 760 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 0 0 0 {name=MN1P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1060 0 0 0 {name=l14 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1100 30 0 1 {name=l15 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1100 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {lvt: on from 0.5 V of the ring swing} 1120 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=MK1P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1420 0 0 0 {name=l18 sig_type=std_logic lab=ring_en_b}
C {lab_pin.sym} 1460 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {holds ap low, its state with p2 high} 1480 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP1N L=0.15 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1780 0 0 0 {name=l22 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1820 30 0 1 {name=l23 sig_type=std_logic lab=an}
C {lab_pin.sym} 1820 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {copy of MP1P, equal ring load} 1840 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MN1N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 sig_type=std_logic lab=an}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=fn}
C {lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {copy of MN1P, equal ring load} 40 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 200 0 0 {name=MF1P L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 170 0 1 {name=l29 sig_type=std_logic lab=fp}
C {lab_pin.sym} 340 200 0 0 {name=l30 sig_type=std_logic lab=ring_en}
C {lab_pin.sym} 380 230 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 200 0 1 {name=l32 sig_type=std_logic lab=vss}
T {footer, off while the ring is held} 400 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=MF1N L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l33 sig_type=std_logic lab=fn}
C {lab_pin.sym} 700 200 0 0 {name=l34 sig_type=std_logic lab=ring_en}
C {lab_pin.sym} 740 230 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 200 0 1 {name=l36 sig_type=std_logic lab=vss}
T {as MF1P} 760 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 200 0 0 {name=MK1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 170 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 200 0 0 {name=l38 sig_type=std_logic lab=ring_en}
C {lab_pin.sym} 1100 230 0 1 {name=l39 sig_type=std_logic lab=an}
C {lab_pin.sym} 1100 200 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {holds an high, its state with n2 low} 1120 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 200 0 0 {name=MPL1P L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 170 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 200 0 0 {name=l42 sig_type=std_logic lab=an}
C {lab_pin.sym} 1460 230 0 1 {name=l43 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1460 200 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {weak latch p} 1480 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MNL1P L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l45 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1780 200 0 0 {name=l46 sig_type=std_logic lab=an}
C {lab_pin.sym} 1820 230 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 200 0 1 {name=l48 sig_type=std_logic lab=vss}
T {weak latch: ap and an cross together} 1840 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPL1N L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=ap}
C {lab_pin.sym} 20 430 0 1 {name=l51 sig_type=std_logic lab=an}
C {lab_pin.sym} 20 400 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {as MPL1P} 40 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 400 0 0 {name=MNL1N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 370 0 1 {name=l53 sig_type=std_logic lab=an}
C {lab_pin.sym} 340 400 0 0 {name=l54 sig_type=std_logic lab=ap}
C {lab_pin.sym} 380 430 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 400 0 1 {name=l56 sig_type=std_logic lab=vss}
T {as MNL1P} 400 445 0 0 0.2 0.2 {}
T {Buffers} -20 660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 760 0 0 {name=MP2P L=0.15 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 760 0 0 {name=l58 sig_type=std_logic lab=ap}
C {lab_pin.sym} 20 790 0 1 {name=l59 sig_type=std_logic lab=b2p}
C {lab_pin.sym} 20 760 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {p about 3x n: equal edges at ss} 40 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 760 0 0 {name=MN2P L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 730 0 1 {name=l61 sig_type=std_logic lab=b2p}
C {lab_pin.sym} 340 760 0 0 {name=l62 sig_type=std_logic lab=ap}
C {lab_pin.sym} 380 790 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 760 0 1 {name=l64 sig_type=std_logic lab=vss}
T {fanout 2 from the restorer} 400 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 760 0 0 {name=MP2N L=0.15 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 730 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 760 0 0 {name=l66 sig_type=std_logic lab=an}
C {lab_pin.sym} 740 790 0 1 {name=l67 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 740 760 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {as MP2P} 760 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 760 0 0 {name=MN2N L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 730 0 1 {name=l69 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 1060 760 0 0 {name=l70 sig_type=std_logic lab=an}
C {lab_pin.sym} 1100 790 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 760 0 1 {name=l72 sig_type=std_logic lab=vss}
T {as MN2P} 1120 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 760 0 0 {name=MP3P L=0.15 W=7.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 730 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 760 0 0 {name=l74 sig_type=std_logic lab=b2p}
C {lab_pin.sym} 1460 790 0 1 {name=l75 sig_type=std_logic lab=b3p}
C {lab_pin.sym} 1460 760 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {p about 3x n: equal edges at ss} 1480 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 760 0 0 {name=MN3P L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 730 0 1 {name=l77 sig_type=std_logic lab=b3p}
C {lab_pin.sym} 1780 760 0 0 {name=l78 sig_type=std_logic lab=b2p}
C {lab_pin.sym} 1820 790 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 760 0 1 {name=l80 sig_type=std_logic lab=vss}
T {fanout 2} 1840 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MP3N L=0.15 W=7.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 960 0 0 {name=l82 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 20 990 0 1 {name=l83 sig_type=std_logic lab=b3n}
C {lab_pin.sym} 20 960 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {as MP3P} 40 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 960 0 0 {name=MN3N L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 930 0 1 {name=l85 sig_type=std_logic lab=b3n}
C {lab_pin.sym} 340 960 0 0 {name=l86 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 380 990 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 960 0 1 {name=l88 sig_type=std_logic lab=vss}
T {as MN3P} 400 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 960 0 0 {name=MP4P L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 930 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 960 0 0 {name=l90 sig_type=std_logic lab=b3p}
C {lab_pin.sym} 740 990 0 1 {name=l91 sig_type=std_logic lab=b4p}
C {lab_pin.sym} 740 960 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {p about 3x n: equal edges at ss} 760 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 960 0 0 {name=MN4P L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 930 0 1 {name=l93 sig_type=std_logic lab=b4p}
C {lab_pin.sym} 1060 960 0 0 {name=l94 sig_type=std_logic lab=b3p}
C {lab_pin.sym} 1100 990 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 960 0 1 {name=l96 sig_type=std_logic lab=vss}
T {fanout 2} 1120 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 960 0 0 {name=MP4N L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 930 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 960 0 0 {name=l98 sig_type=std_logic lab=b3n}
C {lab_pin.sym} 1460 990 0 1 {name=l99 sig_type=std_logic lab=b4n}
C {lab_pin.sym} 1460 960 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {as MP4P} 1480 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 960 0 0 {name=MN4N L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 930 0 1 {name=l101 sig_type=std_logic lab=b4n}
C {lab_pin.sym} 1780 960 0 0 {name=l102 sig_type=std_logic lab=b3n}
C {lab_pin.sym} 1820 990 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 960 0 1 {name=l104 sig_type=std_logic lab=vss}
T {as MN4P} 1840 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1160 0 0 {name=MP5P L=0.15 W=21 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1160 0 0 {name=l106 sig_type=std_logic lab=b4p}
C {lab_pin.sym} 20 1190 0 1 {name=l107 sig_type=std_logic lab=b5p}
C {lab_pin.sym} 20 1160 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {p about 3x n: equal edges at ss} 40 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1160 0 0 {name=MN5P L=0.15 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1130 0 1 {name=l109 sig_type=std_logic lab=b5p}
C {lab_pin.sym} 340 1160 0 0 {name=l110 sig_type=std_logic lab=b4p}
C {lab_pin.sym} 380 1190 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1160 0 1 {name=l112 sig_type=std_logic lab=vss}
T {fanout 2} 400 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1160 0 0 {name=MP5N L=0.15 W=21 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1130 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 1160 0 0 {name=l114 sig_type=std_logic lab=b4n}
C {lab_pin.sym} 740 1190 0 1 {name=l115 sig_type=std_logic lab=b5n}
C {lab_pin.sym} 740 1160 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {as MP5P} 760 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1160 0 0 {name=MN5N L=0.15 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1130 0 1 {name=l117 sig_type=std_logic lab=b5n}
C {lab_pin.sym} 1060 1160 0 0 {name=l118 sig_type=std_logic lab=b4n}
C {lab_pin.sym} 1100 1190 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 1160 0 1 {name=l120 sig_type=std_logic lab=vss}
T {as MN5P} 1120 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1160 0 0 {name=MP6P L=0.15 W=42 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1130 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1160 0 0 {name=l122 sig_type=std_logic lab=b5p}
C {lab_pin.sym} 1460 1190 0 1 {name=l123 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1460 1160 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {p about 3x n: equal edges at ss} 1480 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1160 0 0 {name=MN6P L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1130 0 1 {name=l125 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1780 1160 0 0 {name=l126 sig_type=std_logic lab=b5p}
C {lab_pin.sym} 1820 1190 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1160 0 1 {name=l128 sig_type=std_logic lab=vss}
T {drives the pair gates} 1840 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1360 0 0 {name=MP6N L=0.15 W=42 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1360 0 0 {name=l130 sig_type=std_logic lab=b5n}
C {lab_pin.sym} 20 1390 0 1 {name=l131 sig_type=std_logic lab=gn}
C {lab_pin.sym} 20 1360 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {as MP6P} 40 1405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1360 0 0 {name=MN6N L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1330 0 1 {name=l133 sig_type=std_logic lab=gn}
C {lab_pin.sym} 340 1360 0 0 {name=l134 sig_type=std_logic lab=b5n}
C {lab_pin.sym} 380 1390 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1360 0 1 {name=l136 sig_type=std_logic lab=vss}
T {as MN6P} 400 1405 0 0 0.2 0.2 {}
T {Pair gate latch} -20 1620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1720 0 0 {name=MPLP L=0.15 W=17 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1690 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1720 0 0 {name=l138 sig_type=std_logic lab=gn}
C {lab_pin.sym} 20 1750 0 1 {name=l139 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 1720 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {latch p} 40 1765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1720 0 0 {name=MNLP L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1690 0 1 {name=l141 sig_type=std_logic lab=gp}
C {lab_pin.sym} 340 1720 0 0 {name=l142 sig_type=std_logic lab=gn}
C {lab_pin.sym} 380 1750 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1720 0 1 {name=l144 sig_type=std_logic lab=vss}
T {latch: gp and gn switch together, duty 50 %} 400 1765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1720 0 0 {name=MPLN L=0.15 W=17 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1690 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 1720 0 0 {name=l146 sig_type=std_logic lab=gp}
C {lab_pin.sym} 740 1750 0 1 {name=l147 sig_type=std_logic lab=gn}
C {lab_pin.sym} 740 1720 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {as MPLP} 760 1765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1720 0 0 {name=MNLN L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1690 0 1 {name=l149 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1060 1720 0 0 {name=l150 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1100 1750 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 1720 0 1 {name=l152 sig_type=std_logic lab=vss}
T {as MNLP} 1120 1765 0 0 0.2 0.2 {}
T {Crossed pairs} -20 1980 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2080 0 0 {name=M30 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l153 sig_type=std_logic lab=txp}
C {lab_pin.sym} -20 2080 0 0 {name=l154 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 2110 0 1 {name=l155 sig_type=std_logic lab=ta}
C {lab_pin.sym} 20 2080 0 1 {name=l156 sig_type=std_logic lab=vss}
T {pair A, lvt: 7 mA with the tail node above 0.25 V at ss} 40 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 2080 0 0 {name=M31 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 2050 0 1 {name=l157 sig_type=std_logic lab=txn}
C {lab_pin.sym} 340 2080 0 0 {name=l158 sig_type=std_logic lab=gn}
C {lab_pin.sym} 380 2110 0 1 {name=l159 sig_type=std_logic lab=ta}
C {lab_pin.sym} 380 2080 0 1 {name=l160 sig_type=std_logic lab=vss}
T {pair A} 400 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 2080 0 0 {name=M32 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 2050 0 1 {name=l161 sig_type=std_logic lab=txp}
C {lab_pin.sym} 700 2080 0 0 {name=l162 sig_type=std_logic lab=gn}
C {lab_pin.sym} 740 2110 0 1 {name=l163 sig_type=std_logic lab=tb}
C {lab_pin.sym} 740 2080 0 1 {name=l164 sig_type=std_logic lab=vss}
T {pair B, crossed; same as pair A} 760 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 2080 0 0 {name=M33 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 2050 0 1 {name=l165 sig_type=std_logic lab=txn}
C {lab_pin.sym} 1060 2080 0 0 {name=l166 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1100 2110 0 1 {name=l167 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1100 2080 0 1 {name=l168 sig_type=std_logic lab=vss}
T {pair B, crossed} 1120 2125 0 0 0.2 0.2 {}
T {Switched tails} -20 2340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2440 0 0 {name=M34 L=0.15 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2410 0 1 {name=l169 sig_type=std_logic lab=ta}
C {lab_pin.sym} -20 2440 0 0 {name=l170 sig_type=std_logic lab=drive_a}
C {lab_pin.sym} 20 2470 0 1 {name=l171 sig_type=std_logic lab=ma}
C {lab_pin.sym} 20 2440 0 1 {name=l172 sig_type=std_logic lab=vss}
T {tail switch; gate about 0.1 pF} 40 2485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 2440 0 0 {name=M35 L=0.5 W=584 nf=146 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2410 0 1 {name=l173 sig_type=std_logic lab=ma}
C {lab_pin.sym} 340 2440 0 0 {name=l174 sig_type=std_logic lab=nt}
C {lab_pin.sym} 380 2470 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 2440 0 1 {name=l176 sig_type=std_logic lab=vss}
T {7.3 mA, 146 units of the 50 uA diode; wide for 0.25 V of headroom at ss} 400 2485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2440 0 0 {name=M36 L=0.15 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2410 0 1 {name=l177 sig_type=std_logic lab=tb}
C {lab_pin.sym} 700 2440 0 0 {name=l178 sig_type=std_logic lab=drive_b}
C {lab_pin.sym} 740 2470 0 1 {name=l179 sig_type=std_logic lab=mb}
C {lab_pin.sym} 740 2440 0 1 {name=l180 sig_type=std_logic lab=vss}
T {as M34} 760 2485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2440 0 0 {name=M37 L=0.5 W=584 nf=146 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 2410 0 1 {name=l181 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1060 2440 0 0 {name=l182 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1100 2470 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 2440 0 1 {name=l184 sig_type=std_logic lab=vss}
T {as M35} 1120 2485 0 0 0.2 0.2 {}
T {Tail bias} -20 2700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2800 0 0 {name=M40 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l185 sig_type=std_logic lab=l1}
C {lab_pin.sym} -20 2800 0 0 {name=l186 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 2830 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2800 0 1 {name=l188 sig_type=std_logic lab=vss}
T {mirror of the 10 uA ibias diode} 40 2845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 2800 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2770 0 1 {name=l189 sig_type=std_logic lab=pd}
C {lab_pin.sym} 340 2800 0 0 {name=l190 sig_type=std_logic lab=en}
C {lab_pin.sym} 380 2830 0 1 {name=l191 sig_type=std_logic lab=l1}
C {lab_pin.sym} 380 2800 0 1 {name=l192 sig_type=std_logic lab=vss}
T {enable switch} 400 2845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2800 0 0 {name=M42 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2770 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 2800 0 0 {name=l194 sig_type=std_logic lab=pd}
C {lab_pin.sym} 740 2830 0 1 {name=l195 sig_type=std_logic lab=pd}
C {lab_pin.sym} 740 2800 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {long L for matching} 760 2845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 2800 0 0 {name=M43 L=1 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 2770 0 1 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 2800 0 0 {name=l198 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1100 2830 0 1 {name=l199 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1100 2800 0 1 {name=l200 sig_type=std_logic lab=vdd}
T {5 units, 50 uA standing leg} 1120 2845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2800 0 0 {name=M44 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2770 0 1 {name=l201 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1420 2800 0 0 {name=l202 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1460 2830 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 2800 0 1 {name=l204 sig_type=std_logic lab=vss}
T {50 uA diode, one tail unit} 1480 2845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2800 0 0 {name=M45 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2770 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 2800 0 0 {name=l206 sig_type=std_logic lab=en}
C {lab_pin.sym} 1820 2830 0 1 {name=l207 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1820 2800 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {parks pd at vdd when disabled} 1840 2845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=M46 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l209 sig_type=std_logic lab=nt}
C {lab_pin.sym} -20 3000 0 0 {name=l210 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 3030 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3000 0 1 {name=l212 sig_type=std_logic lab=vss}
T {parks the tail gates when disabled} 40 3045 0 0 0.2 0.2 {}
T {Estimated wire loads} -20 3260 0 0 0.3 0.3 {}
C {capa.sym} 0 3360 0 0 {name=C1 value=5f m=1}
C {lab_pin.sym} 0 3330 0 1 {name=l213 sig_type=std_logic lab=ap}
C {lab_pin.sym} 0 3390 0 1 {name=l214 sig_type=std_logic lab=vss}
T {est. wire load} 40 3405 0 0 0.2 0.2 {}
C {capa.sym} 360 3360 0 0 {name=C2 value=5f m=1}
C {lab_pin.sym} 360 3330 0 1 {name=l215 sig_type=std_logic lab=an}
C {lab_pin.sym} 360 3390 0 1 {name=l216 sig_type=std_logic lab=vss}
T {est. wire load} 400 3405 0 0 0.2 0.2 {}
C {capa.sym} 720 3360 0 0 {name=C3 value=5f m=1}
C {lab_pin.sym} 720 3330 0 1 {name=l217 sig_type=std_logic lab=hp}
C {lab_pin.sym} 720 3390 0 1 {name=l218 sig_type=std_logic lab=vss}
T {est. wire load} 760 3405 0 0 0.2 0.2 {}
C {capa.sym} 1080 3360 0 0 {name=C4 value=5f m=1}
C {lab_pin.sym} 1080 3330 0 1 {name=l219 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1080 3390 0 1 {name=l220 sig_type=std_logic lab=vss}
T {est. wire load} 1120 3405 0 0 0.2 0.2 {}
C {capa.sym} 1440 3360 0 0 {name=C5 value=5f m=1}
C {lab_pin.sym} 1440 3330 0 1 {name=l221 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1440 3390 0 1 {name=l222 sig_type=std_logic lab=vss}
T {est. wire load} 1480 3405 0 0 0.2 0.2 {}
C {capa.sym} 1800 3360 0 0 {name=C6 value=5f m=1}
C {lab_pin.sym} 1800 3330 0 1 {name=l223 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1800 3390 0 1 {name=l224 sig_type=std_logic lab=vss}
T {est. wire load} 1840 3405 0 0 0.2 0.2 {}
C {capa.sym} 0 3560 0 0 {name=C7 value=5f m=1}
C {lab_pin.sym} 0 3530 0 1 {name=l225 sig_type=std_logic lab=b2p}
C {lab_pin.sym} 0 3590 0 1 {name=l226 sig_type=std_logic lab=vss}
T {est. wire load} 40 3605 0 0 0.2 0.2 {}
C {capa.sym} 360 3560 0 0 {name=C8 value=5f m=1}
C {lab_pin.sym} 360 3530 0 1 {name=l227 sig_type=std_logic lab=b3p}
C {lab_pin.sym} 360 3590 0 1 {name=l228 sig_type=std_logic lab=vss}
T {est. wire load} 400 3605 0 0 0.2 0.2 {}
C {capa.sym} 720 3560 0 0 {name=C9 value=5f m=1}
C {lab_pin.sym} 720 3530 0 1 {name=l229 sig_type=std_logic lab=b4p}
C {lab_pin.sym} 720 3590 0 1 {name=l230 sig_type=std_logic lab=vss}
T {est. wire load} 760 3605 0 0 0.2 0.2 {}
C {capa.sym} 1080 3560 0 0 {name=C10 value=5f m=1}
C {lab_pin.sym} 1080 3530 0 1 {name=l231 sig_type=std_logic lab=b5p}
C {lab_pin.sym} 1080 3590 0 1 {name=l232 sig_type=std_logic lab=vss}
T {est. wire load} 1120 3605 0 0 0.2 0.2 {}
C {capa.sym} 1440 3560 0 0 {name=C11 value=5f m=1}
C {lab_pin.sym} 1440 3530 0 1 {name=l233 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 1440 3590 0 1 {name=l234 sig_type=std_logic lab=vss}
T {est. wire load} 1480 3605 0 0 0.2 0.2 {}
C {capa.sym} 1800 3560 0 0 {name=C12 value=5f m=1}
C {lab_pin.sym} 1800 3530 0 1 {name=l235 sig_type=std_logic lab=b3n}
C {lab_pin.sym} 1800 3590 0 1 {name=l236 sig_type=std_logic lab=vss}
T {est. wire load} 1840 3605 0 0 0.2 0.2 {}
C {capa.sym} 0 3760 0 0 {name=C13 value=5f m=1}
C {lab_pin.sym} 0 3730 0 1 {name=l237 sig_type=std_logic lab=b4n}
C {lab_pin.sym} 0 3790 0 1 {name=l238 sig_type=std_logic lab=vss}
T {est. wire load} 40 3805 0 0 0.2 0.2 {}
C {capa.sym} 360 3760 0 0 {name=C14 value=5f m=1}
C {lab_pin.sym} 360 3730 0 1 {name=l239 sig_type=std_logic lab=b5n}
C {lab_pin.sym} 360 3790 0 1 {name=l240 sig_type=std_logic lab=vss}
T {est. wire load} 400 3805 0 0 0.2 0.2 {}
C {capa.sym} 720 3760 0 0 {name=C15 value=5f m=1}
C {lab_pin.sym} 720 3730 0 1 {name=l241 sig_type=std_logic lab=gp}
C {lab_pin.sym} 720 3790 0 1 {name=l242 sig_type=std_logic lab=vss}
T {est. wire load} 760 3805 0 0 0.2 0.2 {}
C {capa.sym} 1080 3760 0 0 {name=C16 value=5f m=1}
C {lab_pin.sym} 1080 3730 0 1 {name=l243 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1080 3790 0 1 {name=l244 sig_type=std_logic lab=vss}
T {est. wire load} 1120 3805 0 0 0.2 0.2 {}
C {capa.sym} 1440 3760 0 0 {name=C17 value=5f m=1}
C {lab_pin.sym} 1440 3730 0 1 {name=l245 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1440 3790 0 1 {name=l246 sig_type=std_logic lab=vss}
T {est. wire load} 1480 3805 0 0 0.2 0.2 {}
C {capa.sym} 1800 3760 0 0 {name=C18 value=5f m=1}
C {lab_pin.sym} 1800 3730 0 1 {name=l247 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1800 3790 0 1 {name=l248 sig_type=std_logic lab=vss}
T {est. wire load} 1840 3805 0 0 0.2 0.2 {}
C {capa.sym} 0 3960 0 0 {name=C19 value=5f m=1}
C {lab_pin.sym} 0 3930 0 1 {name=l249 sig_type=std_logic lab=ma}
C {lab_pin.sym} 0 3990 0 1 {name=l250 sig_type=std_logic lab=vss}
T {est. wire load} 40 4005 0 0 0.2 0.2 {}
C {capa.sym} 360 3960 0 0 {name=C20 value=5f m=1}
C {lab_pin.sym} 360 3930 0 1 {name=l251 sig_type=std_logic lab=mb}
C {lab_pin.sym} 360 3990 0 1 {name=l252 sig_type=std_logic lab=vss}
T {est. wire load} 400 4005 0 0 0.2 0.2 {}
C {capa.sym} 720 3960 0 0 {name=C21 value=5f m=1}
C {lab_pin.sym} 720 3930 0 1 {name=l253 sig_type=std_logic lab=l1}
C {lab_pin.sym} 720 3990 0 1 {name=l254 sig_type=std_logic lab=vss}
T {est. wire load} 760 4005 0 0 0.2 0.2 {}
C {capa.sym} 1080 3960 0 0 {name=C22 value=5f m=1}
C {lab_pin.sym} 1080 3930 0 1 {name=l255 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1080 3990 0 1 {name=l256 sig_type=std_logic lab=vss}
T {est. wire load} 1120 4005 0 0 0.2 0.2 {}
C {capa.sym} 1440 3960 0 0 {name=C23 value=5f m=1}
C {lab_pin.sym} 1440 3930 0 1 {name=l257 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1440 3990 0 1 {name=l258 sig_type=std_logic lab=vss}
T {est. wire load} 1480 4005 0 0 0.2 0.2 {}
C {capa.sym} 1800 3960 0 0 {name=C24 value=5f m=1}
C {lab_pin.sym} 1800 3930 0 1 {name=l259 sig_type=std_logic lab=txp}
C {lab_pin.sym} 1800 3990 0 1 {name=l260 sig_type=std_logic lab=vss}
T {est. wire load} 1840 4005 0 0 0.2 0.2 {}
C {capa.sym} 0 4160 0 0 {name=C25 value=5f m=1}
C {lab_pin.sym} 0 4130 0 1 {name=l261 sig_type=std_logic lab=txn}
C {lab_pin.sym} 0 4190 0 1 {name=l262 sig_type=std_logic lab=vss}
T {est. wire load} 40 4205 0 0 0.2 0.2 {}
