v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring.sch  two-stage differential starved ring} -400 -520 0 0 0.5 0.5 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -410 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -380 0 0 {name=p3 lab=en_b}
C {ipin.sym} -400 -350 0 0 {name=p4 lab=ring_en}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=ring_en_b}
C {ipin.sym} -400 -290 0 0 {name=p6 lab=pbias}
C {opin.sym} -400 -260 0 0 {name=p7 lab=p1}
C {opin.sym} -400 -230 0 0 {name=p8 lab=n1}
C {opin.sym} -400 -200 0 0 {name=p9 lab=p2}
C {opin.sym} -400 -170 0 0 {name=p10 lab=n2}
C {opin.sym} -400 -140 0 0 {name=p11 lab=vr}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 L=0.15 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l1 sig_type=std_logic lab=enbl_i}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=ring_en_b}
C {lab_pin.sym} 20 -230 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {first of two, ring_en_b side} 40 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -200 0 0 {name=M2 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -230 0 1 {name=l5 sig_type=std_logic lab=enbl_i}
C {lab_pin.sym} 340 -200 0 0 {name=l6 sig_type=std_logic lab=ring_en_b}
C {lab_pin.sym} 380 -170 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 -200 0 0 {name=M7 L=0.15 W=100 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -170 0 1 {name=l9 sig_type=std_logic lab=enbl}
C {lab_pin.sym} 700 -200 0 0 {name=l10 sig_type=std_logic lab=enbl_i}
C {lab_pin.sym} 740 -230 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 -200 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {drives 2 pF of switch and header gates} 760 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -200 0 0 {name=M8 L=0.15 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -230 0 1 {name=l13 sig_type=std_logic lab=enbl}
C {lab_pin.sym} 1060 -200 0 0 {name=l14 sig_type=std_logic lab=enbl_i}
C {lab_pin.sym} 1100 -170 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 -200 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -200 0 0 {name=M9 L=0.15 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -170 0 1 {name=l17 sig_type=std_logic lab=enl}
C {lab_pin.sym} 1420 -200 0 0 {name=l18 sig_type=std_logic lab=enbl}
C {lab_pin.sym} 1460 -230 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 -200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {drives the footer, M60 and C11} 1480 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=M18 L=0.15 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l21 sig_type=std_logic lab=enl}
C {lab_pin.sym} 1780 -200 0 0 {name=l22 sig_type=std_logic lab=enbl}
C {lab_pin.sym} 1820 -170 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -200 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M10 L=0.25 W=500 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l25 sig_type=std_logic lab=s1}
C {lab_pin.sym} -20 0 0 0 {name=l26 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -30 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {half the source; 15.2x the DAC diode in all} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=M11 L=0.15 W=300 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 30 0 1 {name=l29 sig_type=std_logic lab=vr}
C {lab_pin.sym} 340 0 0 0 {name=l30 sig_type=std_logic lab=enbl}
C {lab_pin.sym} 380 -30 0 1 {name=l31 sig_type=std_logic lab=s1}
C {lab_pin.sym} 380 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {wide, so the source keeps its headroom at ss} 400 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M14 L=0.25 W=500 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l33 sig_type=std_logic lab=s2}
C {lab_pin.sym} 700 0 0 0 {name=l34 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 740 -30 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {other half, mirrored about the ring axis} 760 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=M15 L=0.15 W=300 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 30 0 1 {name=l37 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1060 0 0 0 {name=l38 sig_type=std_logic lab=enbl}
C {lab_pin.sym} 1100 -30 0 1 {name=l39 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1100 0 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=M12 L=0.25 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l41 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1420 0 0 0 {name=l42 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1460 -30 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 0 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {keep-alive, tracks the code; restores vr within a 10 ns hold} 1480 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M13 L=0.15 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l45 sig_type=std_logic lab=k1}
C {lab_pin.sym} 1780 0 0 0 {name=l46 sig_type=std_logic lab=k1}
C {lab_pin.sym} 1820 -30 0 1 {name=l47 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1820 0 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {replica of a ring PMOS} 1840 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M17 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l49 sig_type=std_logic lab=k1}
C {lab_pin.sym} -20 200 0 0 {name=l50 sig_type=std_logic lab=k1}
C {lab_pin.sym} 20 230 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l52 sig_type=std_logic lab=vss}
T {replica of a ring NMOS} 40 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 200 0 0 {name=M5 L=0.15 W=400 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 230 0 1 {name=l53 sig_type=std_logic lab=a1}
C {lab_pin.sym} 340 200 0 0 {name=l54 sig_type=std_logic lab=enbl}
C {lab_pin.sym} 380 170 0 1 {name=l55 sig_type=std_logic lab=vr}
C {lab_pin.sym} 380 200 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {stage 1 header, shared by both inverters} 400 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 200 0 0 {name=M6 L=0.15 W=150 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l57 sig_type=std_logic lab=b1}
C {lab_pin.sym} 700 200 0 0 {name=l58 sig_type=std_logic lab=enl}
C {lab_pin.sym} 740 230 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 200 0 1 {name=l60 sig_type=std_logic lab=vss}
T {stage 1 footer, shared by both inverters} 760 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 200 0 0 {name=M20 L=0.15 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 230 0 1 {name=l61 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1060 200 0 0 {name=l62 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1100 170 0 1 {name=l63 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1100 200 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {pull-up, the weak edge at ss} 1120 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 200 0 0 {name=M22 L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 170 0 1 {name=l65 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1420 200 0 0 {name=l66 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1460 230 0 1 {name=l67 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1460 200 0 1 {name=l68 sig_type=std_logic lab=vss}
T {low Vt for the starved rail} 1480 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=M24 L=0.15 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l69 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1780 200 0 0 {name=l70 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1820 170 0 1 {name=l71 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1820 200 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M26 L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l73 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 400 0 0 {name=l74 sig_type=std_logic lab=p2}
C {lab_pin.sym} 20 430 0 1 {name=l75 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 400 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 400 0 0 {name=M30 L=0.15 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 430 0 1 {name=l77 sig_type=std_logic lab=p2}
C {lab_pin.sym} 340 400 0 0 {name=l78 sig_type=std_logic lab=p1}
C {lab_pin.sym} 380 370 0 1 {name=l79 sig_type=std_logic lab=vr}
C {lab_pin.sym} 380 400 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {as stage 1, on the rail directly} 400 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 400 0 0 {name=M32 L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 370 0 1 {name=l81 sig_type=std_logic lab=p2}
C {lab_pin.sym} 700 400 0 0 {name=l82 sig_type=std_logic lab=p1}
C {lab_pin.sym} 740 430 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 400 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 400 0 0 {name=M34 L=0.15 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 430 0 1 {name=l85 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1060 400 0 0 {name=l86 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1100 370 0 1 {name=l87 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1100 400 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 400 0 0 {name=M36 L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 370 0 1 {name=l89 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1420 400 0 0 {name=l90 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1460 430 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 400 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=M40 L=0.15 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 430 0 1 {name=l93 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1780 400 0 0 {name=l94 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1820 370 0 1 {name=l95 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1820 400 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {latch p; under 3 um the ring hops modes} 1840 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M41 L=0.15 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l97 sig_type=std_logic lab=p1}
C {lab_pin.sym} -20 600 0 0 {name=l98 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 630 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l100 sig_type=std_logic lab=vss}
T {latch n, 3/4 of the main n against common-mode lock} 40 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 600 0 0 {name=M42 L=0.15 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 630 0 1 {name=l101 sig_type=std_logic lab=n1}
C {lab_pin.sym} 340 600 0 0 {name=l102 sig_type=std_logic lab=p1}
C {lab_pin.sym} 380 570 0 1 {name=l103 sig_type=std_logic lab=vr}
C {lab_pin.sym} 380 600 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 600 0 0 {name=M43 L=0.15 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 570 0 1 {name=l105 sig_type=std_logic lab=n1}
C {lab_pin.sym} 700 600 0 0 {name=l106 sig_type=std_logic lab=p1}
C {lab_pin.sym} 740 630 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 600 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 600 0 0 {name=M44 L=0.15 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 630 0 1 {name=l109 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1060 600 0 0 {name=l110 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1100 570 0 1 {name=l111 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1100 600 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 600 0 0 {name=M45 L=0.15 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 570 0 1 {name=l113 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1420 600 0 0 {name=l114 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1460 630 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 600 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=M46 L=0.15 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l117 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1780 600 0 0 {name=l118 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1820 570 0 1 {name=l119 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1820 600 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=M47 L=0.15 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l121 sig_type=std_logic lab=n2}
C {lab_pin.sym} -20 800 0 0 {name=l122 sig_type=std_logic lab=p2}
C {lab_pin.sym} 20 830 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 800 0 0 {name=M50 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 770 0 1 {name=l125 sig_type=std_logic lab=p1}
C {lab_pin.sym} 340 800 0 0 {name=l126 sig_type=std_logic lab=enbl}
C {lab_pin.sym} 380 830 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 800 0 1 {name=l128 sig_type=std_logic lab=vss}
T {reset, p1 low} 400 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 800 0 0 {name=M54 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 830 0 1 {name=l129 sig_type=std_logic lab=n1}
C {lab_pin.sym} 700 800 0 0 {name=l130 sig_type=std_logic lab=enl}
C {lab_pin.sym} 740 770 0 1 {name=l131 sig_type=std_logic lab=vr}
C {lab_pin.sym} 740 800 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {reset, n1 to the rail} 760 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 800 0 0 {name=M51 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 770 0 1 {name=l133 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1060 800 0 0 {name=l134 sig_type=std_logic lab=enbl}
C {lab_pin.sym} 1100 830 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 800 0 1 {name=l136 sig_type=std_logic lab=vss}
T {reset, n2 low} 1120 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 800 0 0 {name=M52 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 770 0 1 {name=l137 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1420 800 0 0 {name=l138 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1460 830 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 800 0 1 {name=l140 sig_type=std_logic lab=vss}
T {macro off, all low} 1480 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=M53 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l141 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1780 800 0 0 {name=l142 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1820 830 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 800 0 1 {name=l144 sig_type=std_logic lab=vss}
C {capa.sym} 0 1000 0 0 {name=Cp1 value=15f m=1}
C {lab_pin.sym} 0 970 0 1 {name=l145 sig_type=std_logic lab=p1}
C {lab_pin.sym} 0 1030 0 1 {name=l146 sig_type=std_logic lab=vss}
T {est. wire load} 40 1045 0 0 0.2 0.2 {}
C {capa.sym} 360 1000 0 0 {name=Cn1 value=15f m=1}
C {lab_pin.sym} 360 970 0 1 {name=l147 sig_type=std_logic lab=n1}
C {lab_pin.sym} 360 1030 0 1 {name=l148 sig_type=std_logic lab=vss}
T {est. wire load} 400 1045 0 0 0.2 0.2 {}
C {capa.sym} 720 1000 0 0 {name=Cp2 value=15f m=1}
C {lab_pin.sym} 720 970 0 1 {name=l149 sig_type=std_logic lab=p2}
C {lab_pin.sym} 720 1030 0 1 {name=l150 sig_type=std_logic lab=vss}
T {est. wire load} 760 1045 0 0 0.2 0.2 {}
C {capa.sym} 1080 1000 0 0 {name=Cn2 value=15f m=1}
C {lab_pin.sym} 1080 970 0 1 {name=l151 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1080 1030 0 1 {name=l152 sig_type=std_logic lab=vss}
T {est. wire load} 1120 1045 0 0 0.2 0.2 {}
C {capa.sym} 1440 1000 0 0 {name=Cpbias value=10f m=1}
C {lab_pin.sym} 1440 970 0 1 {name=l153 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1440 1030 0 1 {name=l154 sig_type=std_logic lab=vdd}
T {est. wire load} 1480 1045 0 0 0.2 0.2 {}
C {capa.sym} 1800 1000 0 0 {name=Cvr value=5f m=1}
C {lab_pin.sym} 1800 970 0 1 {name=l155 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1800 1030 0 1 {name=l156 sig_type=std_logic lab=vss}
T {est. wire load} 1840 1045 0 0 0.2 0.2 {}
C {capa.sym} 0 1200 0 0 {name=Ca1 value=5f m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l157 sig_type=std_logic lab=a1}
C {lab_pin.sym} 0 1230 0 1 {name=l158 sig_type=std_logic lab=vss}
T {est. wire load} 40 1245 0 0 0.2 0.2 {}
C {capa.sym} 360 1200 0 0 {name=Cb1 value=5f m=1}
C {lab_pin.sym} 360 1170 0 1 {name=l159 sig_type=std_logic lab=b1}
C {lab_pin.sym} 360 1230 0 1 {name=l160 sig_type=std_logic lab=vss}
T {est. wire load} 400 1245 0 0 0.2 0.2 {}
C {capa.sym} 720 1200 0 0 {name=Cs1 value=5f m=1}
C {lab_pin.sym} 720 1170 0 1 {name=l161 sig_type=std_logic lab=s1}
C {lab_pin.sym} 720 1230 0 1 {name=l162 sig_type=std_logic lab=vss}
T {est. wire load} 760 1245 0 0 0.2 0.2 {}
C {capa.sym} 1080 1200 0 0 {name=Cs2 value=5f m=1}
C {lab_pin.sym} 1080 1170 0 1 {name=l163 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1080 1230 0 1 {name=l164 sig_type=std_logic lab=vss}
T {est. wire load} 1120 1245 0 0 0.2 0.2 {}
C {capa.sym} 1440 1200 0 0 {name=Cenl value=5f m=1}
C {lab_pin.sym} 1440 1170 0 1 {name=l165 sig_type=std_logic lab=enl}
C {lab_pin.sym} 1440 1230 0 1 {name=l166 sig_type=std_logic lab=vss}
T {est. wire load} 1480 1245 0 0 0.2 0.2 {}
C {capa.sym} 1800 1200 0 0 {name=Cenbl value=5f m=1}
C {lab_pin.sym} 1800 1170 0 1 {name=l167 sig_type=std_logic lab=enbl}
C {lab_pin.sym} 1800 1230 0 1 {name=l168 sig_type=std_logic lab=vss}
T {est. wire load} 1840 1245 0 0 0.2 0.2 {}
C {capa.sym} 0 1400 0 0 {name=Cenbl_i value=5f m=1}
C {lab_pin.sym} 0 1370 0 1 {name=l169 sig_type=std_logic lab=enbl_i}
C {lab_pin.sym} 0 1430 0 1 {name=l170 sig_type=std_logic lab=vss}
T {est. wire load} 40 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1600 0 0 {name=M55 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1630 0 1 {name=l901 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1420 1600 0 0 {name=l902 sig_type=std_logic lab=enl}
C {lab_pin.sym} 1460 1570 0 1 {name=l903 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 1600 0 1 {name=l904 sig_type=std_logic lab=vdd}
T {precharges b1 in the hold, so n1 is never dragged low through M26 by the footer's turn-off kick} 1480 1555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1600 0 0 {name=M60 L=0.25 W=190 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1630 0 1 {name=l905 sig_type=std_logic lab=enl}
C {lab_pin.sym} 1780 1600 0 0 {name=l906 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1820 1570 0 1 {name=l907 sig_type=std_logic lab=enl}
C {lab_pin.sym} 1820 1600 0 1 {name=l908 sig_type=std_logic lab=vdd}
T {dummy source: its channel forms as the sources' channels pinch off at enable, so pbias is not kicked; width set for under 0.3 mV at every corner} 1840 1555 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1800 0 0 {name=C11 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 1 {name=l909 sig_type=std_logic lab=vr}
C {lab_pin.sym} 0 1830 0 1 {name=l910 sig_type=std_logic lab=enl}
T {133 fF: returns the charge that the switch and header channels take from vr at enable, so a burst starts on the running rail} 40 1845 0 0 0.2 0.2 {}
