v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {window : 2.2 ns burst window from each rising edge of sym} 0 -400 0 0 0.5 0.5 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=en_b}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=nbias}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=sym}
C {opin.sym} -400 -120 0 0 {name=p7 lab=win}
T {Timing current and its steering} 160 -60 0 0 0.30 0.30 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MI L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=dn}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {L=2 mirror, 20 uA from the 10 uA diode} 240 -50 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l5 sig_type=std_logic lab=x}
C {lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=wint}
C {lab_pin.sym} 480 30 0 0 {name=l7 sig_type=std_logic lab=dn}
C {lab_pin.sym} 480 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {steers the current into x while win is open} 500 -50 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MS2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=wint_b}
C {lab_pin.sym} 740 30 0 0 {name=l11 sig_type=std_logic lab=dn}
C {lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {dumps it otherwise: nbias sees a constant load} 760 -50 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 0 0 0 {name=MR L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 30 0 0 {name=l13 sig_type=std_logic lab=x}
C {lab_pin.sym} 960 0 0 0 {name=l14 sig_type=std_logic lab=a}
C {lab_pin.sym} 1000 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {recharges x in 0.5 ns} 1020 -50 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=MK L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l17 sig_type=std_logic lab=x}
C {lab_pin.sym} 1220 0 0 0 {name=l18 sig_type=std_logic lab=trip}
C {lab_pin.sym} 1260 30 0 0 {name=l19 sig_type=std_logic lab=xk}
C {lab_pin.sym} 1260 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {weak: pulls x down after the trip} 1280 -50 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MK2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=xk}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=a}
C {lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {min: releases x as soon as sym falls} 1540 -50 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 140 0 0 {name=CT W=3.2 L=3.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 110 0 0 {name=l25 sig_type=std_logic lab=x}
C {lab_pin.sym} 200 170 0 0 {name=l26 sig_type=std_logic lab=vss}
T {the one timing capacitor, 22 fF; sets the width with MI} 230 90 0 0 0.20 0.20 {}
T {Trip detector: x falls to the threshold of MD at the load current} 160 220 0 0 0.30 0.30 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 280 0 0 {name=MB1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 250 0 0 {name=l27 sig_type=std_logic lab=pb}
C {lab_pin.sym} 180 280 0 0 {name=l28 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 220 310 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 280 0 0 {name=l30 sig_type=std_logic lab=vss}
T {L=2 mirror, 10 uA for the load diode} 240 230 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 280 0 0 {name=MB2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 310 0 0 {name=l31 sig_type=std_logic lab=pb}
C {lab_pin.sym} 440 280 0 0 {name=l32 sig_type=std_logic lab=pb}
C {lab_pin.sym} 480 250 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 280 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {L=2 diode for the load mirror} 500 230 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 280 0 0 {name=MB3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 310 0 0 {name=l35 sig_type=std_logic lab=pb}
C {lab_pin.sym} 700 280 0 0 {name=l36 sig_type=std_logic lab=en}
C {lab_pin.sym} 740 250 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 280 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {min: holds the load off while disabled} 760 230 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 280 0 0 {name=ML L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 310 0 0 {name=l39 sig_type=std_logic lab=y}
C {lab_pin.sym} 960 280 0 0 {name=l40 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1000 250 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 280 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {L=2 load, 5 uA} 1020 230 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 280 0 0 {name=MD L=2.6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 250 0 0 {name=l43 sig_type=std_logic lab=y}
C {lab_pin.sym} 1220 280 0 0 {name=l44 sig_type=std_logic lab=x}
C {lab_pin.sym} 1260 310 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 280 0 0 {name=l46 sig_type=std_logic lab=vss}
T {L=2.6: trip level rises at slow corners, offsets C and I} 1280 230 0 0 0.20 0.20 {}
T {Logic: win = en sym !trip} 160 360 0 0 0.30 0.30 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 420 0 0 {name=MA1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 450 0 0 {name=l47 sig_type=std_logic lab=a_b}
C {lab_pin.sym} 180 420 0 0 {name=l48 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 390 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 420 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {nand2 pull-up, as one n of the pair} 240 370 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 420 0 0 {name=MA2P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 450 0 0 {name=l51 sig_type=std_logic lab=a_b}
C {lab_pin.sym} 440 420 0 0 {name=l52 sig_type=std_logic lab=sym}
C {lab_pin.sym} 480 390 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 420 0 0 {name=l54 sig_type=std_logic lab=vdd}
T {nand2 pull-up, as one n of the pair} 500 370 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 420 0 0 {name=MA1N L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 390 0 0 {name=l55 sig_type=std_logic lab=a_b}
C {lab_pin.sym} 700 420 0 0 {name=l56 sig_type=std_logic lab=en}
C {lab_pin.sym} 740 450 0 0 {name=l57 sig_type=std_logic lab=as}
C {lab_pin.sym} 740 420 0 0 {name=l58 sig_type=std_logic lab=vss}
T {2x for series pair} 760 370 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 420 0 0 {name=MA2N L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 390 0 0 {name=l59 sig_type=std_logic lab=as}
C {lab_pin.sym} 960 420 0 0 {name=l60 sig_type=std_logic lab=sym}
C {lab_pin.sym} 1000 450 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 420 0 0 {name=l62 sig_type=std_logic lab=vss}
T {2x for series pair} 1020 370 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 420 0 0 {name=MAIP L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 450 0 0 {name=l63 sig_type=std_logic lab=a}
C {lab_pin.sym} 1220 420 0 0 {name=l64 sig_type=std_logic lab=a_b}
C {lab_pin.sym} 1260 390 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 420 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {drives MR, 60 ps edge} 1280 370 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 420 0 0 {name=MAIN L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 390 0 0 {name=l67 sig_type=std_logic lab=a}
C {lab_pin.sym} 1480 420 0 0 {name=l68 sig_type=std_logic lab=a_b}
C {lab_pin.sym} 1520 450 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 420 0 0 {name=l70 sig_type=std_logic lab=vss}
T {drives MR} 1540 370 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 560 0 0 {name=MT1P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 590 0 0 {name=l71 sig_type=std_logic lab=trip_b}
C {lab_pin.sym} 180 560 0 0 {name=l72 sig_type=std_logic lab=y}
C {lab_pin.sym} 220 530 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 560 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {min: light load on y} 240 510 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 560 0 0 {name=MT1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 530 0 0 {name=l75 sig_type=std_logic lab=trip_b}
C {lab_pin.sym} 440 560 0 0 {name=l76 sig_type=std_logic lab=y}
C {lab_pin.sym} 480 590 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 560 0 0 {name=l78 sig_type=std_logic lab=vss}
T {min: light load on y} 500 510 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 560 0 0 {name=MT2P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 590 0 0 {name=l79 sig_type=std_logic lab=trip}
C {lab_pin.sym} 700 560 0 0 {name=l80 sig_type=std_logic lab=trip_b}
C {lab_pin.sym} 740 530 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 560 0 0 {name=l82 sig_type=std_logic lab=vdd}
T {fo3} 760 510 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 560 0 0 {name=MT2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 530 0 0 {name=l83 sig_type=std_logic lab=trip}
C {lab_pin.sym} 960 560 0 0 {name=l84 sig_type=std_logic lab=trip_b}
C {lab_pin.sym} 1000 590 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 560 0 0 {name=l86 sig_type=std_logic lab=vss}
T {fo3} 1020 510 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 560 0 0 {name=MN1P L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 590 0 0 {name=l87 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1220 560 0 0 {name=l88 sig_type=std_logic lab=a_b}
C {lab_pin.sym} 1260 530 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 560 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {nor2, 2x for series pair} 1280 510 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 560 0 0 {name=MN2P L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 590 0 0 {name=l91 sig_type=std_logic lab=wint}
C {lab_pin.sym} 1480 560 0 0 {name=l92 sig_type=std_logic lab=trip}
C {lab_pin.sym} 1520 530 0 0 {name=l93 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1520 560 0 0 {name=l94 sig_type=std_logic lab=vdd}
T {nor2, 2x for series pair} 1540 510 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MN1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l95 sig_type=std_logic lab=wint}
C {lab_pin.sym} 180 700 0 0 {name=l96 sig_type=std_logic lab=a_b}
C {lab_pin.sym} 220 730 0 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 700 0 0 {name=l98 sig_type=std_logic lab=vss}
T {nor2, min: parallel pull-down} 240 650 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 700 0 0 {name=MN2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 670 0 0 {name=l99 sig_type=std_logic lab=wint}
C {lab_pin.sym} 440 700 0 0 {name=l100 sig_type=std_logic lab=trip}
C {lab_pin.sym} 480 730 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 700 0 0 {name=l102 sig_type=std_logic lab=vss}
T {nor2, min: parallel pull-down} 500 650 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 700 0 0 {name=MW1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 730 0 0 {name=l103 sig_type=std_logic lab=wint_b}
C {lab_pin.sym} 700 700 0 0 {name=l104 sig_type=std_logic lab=wint}
C {lab_pin.sym} 740 670 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 700 0 0 {name=l106 sig_type=std_logic lab=vdd}
T {fo3} 760 650 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 700 0 0 {name=MW1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 670 0 0 {name=l107 sig_type=std_logic lab=wint_b}
C {lab_pin.sym} 960 700 0 0 {name=l108 sig_type=std_logic lab=wint}
C {lab_pin.sym} 1000 730 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 700 0 0 {name=l110 sig_type=std_logic lab=vss}
T {fo3} 1020 650 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 700 0 0 {name=MW2P L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 730 0 0 {name=l111 sig_type=std_logic lab=win}
C {lab_pin.sym} 1220 700 0 0 {name=l112 sig_type=std_logic lab=wint_b}
C {lab_pin.sym} 1260 670 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 700 0 0 {name=l114 sig_type=std_logic lab=vdd}
T {60 ps edge into the glue and wire} 1280 650 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 700 0 0 {name=MW2N L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 670 0 0 {name=l115 sig_type=std_logic lab=win}
C {lab_pin.sym} 1480 700 0 0 {name=l116 sig_type=std_logic lab=wint_b}
C {lab_pin.sym} 1520 730 0 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 700 0 0 {name=l118 sig_type=std_logic lab=vss}
T {60 ps edge into the glue and wire} 1540 650 0 0 0.20 0.20 {}
T {Estimated wiring} 160 780 0 0 0.30 0.30 {}
C {capa.sym} 200 840 0 0 {name=CW1 value=5f m=1}
C {lab_pin.sym} 200 810 0 0 {name=l119 sig_type=std_logic lab=win}
C {lab_pin.sym} 200 870 0 0 {name=l120 sig_type=std_logic lab=vss}
T {est. wire load} 230 830 0 0 0.20 0.20 {}
C {capa.sym} 460 840 0 0 {name=CW2 value=5f m=1}
C {lab_pin.sym} 460 810 0 0 {name=l121 sig_type=std_logic lab=sym}
C {lab_pin.sym} 460 870 0 0 {name=l122 sig_type=std_logic lab=vss}
T {est. wire load} 490 830 0 0 0.20 0.20 {}
