v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac.sch  5-bit current DAC with the ring starving mirror} -400 -520 0 0 0.5 0.5 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -410 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -380 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -350 0 0 {name=p4 lab=en_b}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=ibias}
C {ipin.sym} -400 -290 0 0 {name=p6 lab=c0}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=c1}
C {ipin.sym} -400 -230 0 0 {name=p8 lab=c2}
C {ipin.sym} -400 -200 0 0 {name=p9 lab=c3}
C {ipin.sym} -400 -170 0 0 {name=p10 lab=c4}
C {opin.sym} -400 -140 0 0 {name=p11 lab=pbias}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=nfoot}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -170 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {footer switch, 3 mV drop; a switch above the diode has no headroom at ss} 40 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -200 0 0 {name=M2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -230 0 1 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 340 -200 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 380 -170 0 1 {name=l7 sig_type=std_logic lab=nfoot}
C {lab_pin.sym} 380 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {10 uA diode; drain on the ibias pin, 0.75 to 0.9 V} 400 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -200 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -230 0 1 {name=l9 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 700 -200 0 0 {name=l10 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 740 -170 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 -200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {parks the mirrors when disabled} 760 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -200 0 0 {name=M10 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -230 0 1 {name=l13 sig_type=std_logic lab=base}
C {lab_pin.sym} 1060 -200 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1100 -170 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 -200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {unit, 4.0 uA; L=4 for matching} 1120 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -200 0 0 {name=M11 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -230 0 1 {name=l17 sig_type=std_logic lab=base}
C {lab_pin.sym} 1420 -200 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1460 -170 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 -200 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=M12 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l21 sig_type=std_logic lab=base}
C {lab_pin.sym} 1780 -200 0 0 {name=l22 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1820 -170 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -200 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -200 0 0 {name=M13 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -230 0 1 {name=l25 sig_type=std_logic lab=base}
C {lab_pin.sym} 2140 -200 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2180 -170 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 -200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -200 0 0 {name=M14 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 -230 0 1 {name=l29 sig_type=std_logic lab=base}
C {lab_pin.sym} 2500 -200 0 0 {name=l30 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2540 -170 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 -200 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2880 -200 0 0 {name=M15 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 -230 0 1 {name=l33 sig_type=std_logic lab=base}
C {lab_pin.sym} 2860 -200 0 0 {name=l34 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2900 -170 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 -200 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3240 -200 0 0 {name=M16 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 -230 0 1 {name=l37 sig_type=std_logic lab=base}
C {lab_pin.sym} 3220 -200 0 0 {name=l38 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3260 -170 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3260 -200 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -200 0 0 {name=M17 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -230 0 1 {name=l41 sig_type=std_logic lab=base}
C {lab_pin.sym} 3580 -200 0 0 {name=l42 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3620 -170 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 -200 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3960 -200 0 0 {name=M18 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 -230 0 1 {name=l45 sig_type=std_logic lab=base}
C {lab_pin.sym} 3940 -200 0 0 {name=l46 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3980 -170 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3980 -200 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M19 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l49 sig_type=std_logic lab=base}
C {lab_pin.sym} -20 0 0 0 {name=l50 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M20 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l53 sig_type=std_logic lab=base}
C {lab_pin.sym} 340 0 0 0 {name=l54 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 380 30 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 0 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M21 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l57 sig_type=std_logic lab=base}
C {lab_pin.sym} 700 0 0 0 {name=l58 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 740 30 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=M22 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l61 sig_type=std_logic lab=base}
C {lab_pin.sym} 1060 0 0 0 {name=l62 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1100 30 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 0 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=M23 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l65 sig_type=std_logic lab=base}
C {lab_pin.sym} 1420 0 0 0 {name=l66 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1460 30 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 0 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M24 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l69 sig_type=std_logic lab=base}
C {lab_pin.sym} 1780 0 0 0 {name=l70 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1820 30 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2160 0 0 0 {name=M25 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 1 {name=l73 sig_type=std_logic lab=base}
C {lab_pin.sym} 2140 0 0 0 {name=l74 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2180 30 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 0 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2520 0 0 0 {name=M26 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 1 {name=l77 sig_type=std_logic lab=base}
C {lab_pin.sym} 2500 0 0 0 {name=l78 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2540 30 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 0 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2880 0 0 0 {name=M27 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 1 {name=l81 sig_type=std_logic lab=base}
C {lab_pin.sym} 2860 0 0 0 {name=l82 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2900 30 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 0 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3240 0 0 0 {name=M28 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 -30 0 1 {name=l85 sig_type=std_logic lab=base}
C {lab_pin.sym} 3220 0 0 0 {name=l86 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3260 30 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3260 0 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=M29 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l89 sig_type=std_logic lab=base}
C {lab_pin.sym} 3580 0 0 0 {name=l90 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3620 30 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 0 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3960 0 0 0 {name=M30 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 -30 0 1 {name=l93 sig_type=std_logic lab=base}
C {lab_pin.sym} 3940 0 0 0 {name=l94 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3980 30 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3980 0 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M31 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l97 sig_type=std_logic lab=base}
C {lab_pin.sym} -20 200 0 0 {name=l98 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 230 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 200 0 0 {name=M32 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 170 0 1 {name=l101 sig_type=std_logic lab=base}
C {lab_pin.sym} 340 200 0 0 {name=l102 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 380 230 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 200 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=M33 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l105 sig_type=std_logic lab=base}
C {lab_pin.sym} 700 200 0 0 {name=l106 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 740 230 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 200 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 200 0 0 {name=M34 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 170 0 1 {name=l109 sig_type=std_logic lab=base}
C {lab_pin.sym} 1060 200 0 0 {name=l110 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1100 230 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 200 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 200 0 0 {name=M35 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 170 0 1 {name=l113 sig_type=std_logic lab=base}
C {lab_pin.sym} 1420 200 0 0 {name=l114 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1460 230 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 200 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M36 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l117 sig_type=std_logic lab=base}
C {lab_pin.sym} 1780 200 0 0 {name=l118 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1820 230 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 200 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2160 200 0 0 {name=M37 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 170 0 1 {name=l121 sig_type=std_logic lab=base}
C {lab_pin.sym} 2140 200 0 0 {name=l122 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2180 230 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 200 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2520 200 0 0 {name=M38 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 170 0 1 {name=l125 sig_type=std_logic lab=base}
C {lab_pin.sym} 2500 200 0 0 {name=l126 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2540 230 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 200 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2880 200 0 0 {name=M39 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 170 0 1 {name=l129 sig_type=std_logic lab=base}
C {lab_pin.sym} 2860 200 0 0 {name=l130 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2900 230 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 200 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3240 200 0 0 {name=M40 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 170 0 1 {name=l133 sig_type=std_logic lab=base}
C {lab_pin.sym} 3220 200 0 0 {name=l134 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3260 230 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3260 200 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 200 0 0 {name=M41 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 170 0 1 {name=l137 sig_type=std_logic lab=base}
C {lab_pin.sym} 3580 200 0 0 {name=l138 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3620 230 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 200 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3960 200 0 0 {name=M42 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 170 0 1 {name=l141 sig_type=std_logic lab=base}
C {lab_pin.sym} 3940 200 0 0 {name=l142 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3980 230 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3980 200 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M43 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l145 sig_type=std_logic lab=base}
C {lab_pin.sym} -20 400 0 0 {name=l146 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 430 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 400 0 0 {name=M44 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 370 0 1 {name=l149 sig_type=std_logic lab=base}
C {lab_pin.sym} 340 400 0 0 {name=l150 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 380 430 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 400 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=M45 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 370 0 1 {name=l153 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 700 400 0 0 {name=l154 sig_type=std_logic lab=en}
C {lab_pin.sym} 740 430 0 1 {name=l155 sig_type=std_logic lab=base}
C {lab_pin.sym} 740 400 0 1 {name=l156 sig_type=std_logic lab=vss}
T {base switch} 760 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 400 0 0 {name=M46 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 370 0 1 {name=l157 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 1060 400 0 0 {name=l158 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1100 430 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 400 0 1 {name=l160 sig_type=std_logic lab=vss}
T {unit of bit 0} 1120 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 400 0 0 {name=M47 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 370 0 1 {name=l161 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1420 400 0 0 {name=l162 sig_type=std_logic lab=c0}
C {lab_pin.sym} 1460 430 0 1 {name=l163 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 1460 400 0 1 {name=l164 sig_type=std_logic lab=vss}
T {bit 0 switch} 1480 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=M48 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l165 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 1780 400 0 0 {name=l166 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1820 430 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 400 0 1 {name=l168 sig_type=std_logic lab=vss}
T {unit of bit 1} 1840 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 400 0 0 {name=M49 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 370 0 1 {name=l169 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 2140 400 0 0 {name=l170 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2180 430 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 400 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2520 400 0 0 {name=M50 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 370 0 1 {name=l173 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2500 400 0 0 {name=l174 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2540 430 0 1 {name=l175 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 2540 400 0 1 {name=l176 sig_type=std_logic lab=vss}
T {bit 1 switch} 2560 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 400 0 0 {name=M51 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 370 0 1 {name=l177 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 2860 400 0 0 {name=l178 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2900 430 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 400 0 1 {name=l180 sig_type=std_logic lab=vss}
T {unit of bit 2} 2920 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 400 0 0 {name=M52 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 370 0 1 {name=l181 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 3220 400 0 0 {name=l182 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3260 430 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3260 400 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 400 0 0 {name=M53 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 370 0 1 {name=l185 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 3580 400 0 0 {name=l186 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3620 430 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 400 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3960 400 0 0 {name=M54 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 370 0 1 {name=l189 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 3940 400 0 0 {name=l190 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3980 430 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3980 400 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M55 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l193 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -20 600 0 0 {name=l194 sig_type=std_logic lab=c2}
C {lab_pin.sym} 20 630 0 1 {name=l195 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 20 600 0 1 {name=l196 sig_type=std_logic lab=vss}
T {bit 2 switch} 40 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 600 0 0 {name=M56 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 570 0 1 {name=l197 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 340 600 0 0 {name=l198 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 380 630 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 600 0 1 {name=l200 sig_type=std_logic lab=vss}
T {unit of bit 3} 400 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=M57 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 570 0 1 {name=l201 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 700 600 0 0 {name=l202 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 740 630 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 600 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 600 0 0 {name=M58 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 570 0 1 {name=l205 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 1060 600 0 0 {name=l206 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1100 630 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 600 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 600 0 0 {name=M59 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 570 0 1 {name=l209 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 1420 600 0 0 {name=l210 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1460 630 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 600 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=M60 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l213 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 1780 600 0 0 {name=l214 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1820 630 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 600 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2160 600 0 0 {name=M61 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 570 0 1 {name=l217 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 2140 600 0 0 {name=l218 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2180 630 0 1 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 600 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2520 600 0 0 {name=M62 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 570 0 1 {name=l221 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 2500 600 0 0 {name=l222 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2540 630 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 600 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2880 600 0 0 {name=M63 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 570 0 1 {name=l225 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 2860 600 0 0 {name=l226 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2900 630 0 1 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 600 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3240 600 0 0 {name=M64 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 570 0 1 {name=l229 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 3220 600 0 0 {name=l230 sig_type=std_logic lab=c3}
C {lab_pin.sym} 3260 630 0 1 {name=l231 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 3260 600 0 1 {name=l232 sig_type=std_logic lab=vss}
T {bit 3 switch} 3280 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 600 0 0 {name=M65 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 570 0 1 {name=l233 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 3580 600 0 0 {name=l234 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3620 630 0 1 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 600 0 1 {name=l236 sig_type=std_logic lab=vss}
T {unit of bit 4} 3640 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3960 600 0 0 {name=M66 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 570 0 1 {name=l237 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 3940 600 0 0 {name=l238 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3980 630 0 1 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3980 600 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M67 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l241 sig_type=std_logic lab=bit4}
C {lab_pin.sym} -20 800 0 0 {name=l242 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 830 0 1 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 800 0 0 {name=M68 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 770 0 1 {name=l245 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 340 800 0 0 {name=l246 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 380 830 0 1 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 800 0 1 {name=l248 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=M69 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 770 0 1 {name=l249 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 700 800 0 0 {name=l250 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 740 830 0 1 {name=l251 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 800 0 1 {name=l252 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 800 0 0 {name=M70 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 770 0 1 {name=l253 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 1060 800 0 0 {name=l254 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1100 830 0 1 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 800 0 1 {name=l256 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 800 0 0 {name=M71 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 770 0 1 {name=l257 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 1420 800 0 0 {name=l258 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1460 830 0 1 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 800 0 1 {name=l260 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=M72 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l261 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 1780 800 0 0 {name=l262 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1820 830 0 1 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 800 0 1 {name=l264 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2160 800 0 0 {name=M73 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 770 0 1 {name=l265 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 2140 800 0 0 {name=l266 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2180 830 0 1 {name=l267 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 800 0 1 {name=l268 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2520 800 0 0 {name=M74 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 770 0 1 {name=l269 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 2500 800 0 0 {name=l270 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2540 830 0 1 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 800 0 1 {name=l272 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2880 800 0 0 {name=M75 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 770 0 1 {name=l273 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 2860 800 0 0 {name=l274 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2900 830 0 1 {name=l275 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 800 0 1 {name=l276 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3240 800 0 0 {name=M76 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 770 0 1 {name=l277 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 3220 800 0 0 {name=l278 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3260 830 0 1 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3260 800 0 1 {name=l280 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 800 0 0 {name=M77 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 770 0 1 {name=l281 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 3580 800 0 0 {name=l282 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3620 830 0 1 {name=l283 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 800 0 1 {name=l284 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3960 800 0 0 {name=M78 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 770 0 1 {name=l285 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 3940 800 0 0 {name=l286 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3980 830 0 1 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3980 800 0 1 {name=l288 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M79 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l289 sig_type=std_logic lab=bit4}
C {lab_pin.sym} -20 1000 0 0 {name=l290 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 1030 0 1 {name=l291 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l292 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 1000 0 0 {name=M80 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 970 0 1 {name=l293 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 340 1000 0 0 {name=l294 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 380 1030 0 1 {name=l295 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1000 0 1 {name=l296 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1000 0 0 {name=M81 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 970 0 1 {name=l297 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 700 1000 0 0 {name=l298 sig_type=std_logic lab=c4}
C {lab_pin.sym} 740 1030 0 1 {name=l299 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 740 1000 0 1 {name=l300 sig_type=std_logic lab=vss}
T {bit 4 switch} 760 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1000 0 0 {name=M82 L=0.25 W=30 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1030 0 1 {name=l301 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1060 1000 0 0 {name=l302 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1100 970 0 1 {name=l303 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 1000 0 1 {name=l304 sig_type=std_logic lab=vdd}
T {ring sources are 6x per stage, 12x in all} 1120 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1000 0 0 {name=M83 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1030 0 1 {name=l305 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1420 1000 0 0 {name=l306 sig_type=std_logic lab=en}
C {lab_pin.sym} 1460 970 0 1 {name=l307 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 1000 0 1 {name=l308 sig_type=std_logic lab=vdd}
T {turns the ring sources off when disabled} 1480 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1000 0 0 {name=C1 model=cap_mim_m3_1 W=71 L=71 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 970 0 1 {name=l309 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 1030 0 1 {name=l310 sig_type=std_logic lab=pbias}
T {40 pF to vdd: the enable kick of the ring sources stays under 5 mV} 1840 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 1000 0 0 {name=C2 model=cap_mim_m3_1 W=71 L=71 MF=1 spiceprefix=X}
C {lab_pin.sym} 2160 970 0 1 {name=l311 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2160 1030 0 1 {name=l312 sig_type=std_logic lab=pbias}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 1000 0 0 {name=C3 model=cap_mim_m3_1 W=71 L=71 MF=1 spiceprefix=X}
C {lab_pin.sym} 2520 970 0 1 {name=l313 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 1030 0 1 {name=l314 sig_type=std_logic lab=pbias}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 1000 0 0 {name=C4 model=cap_mim_m3_1 W=71 L=71 MF=1 spiceprefix=X}
C {lab_pin.sym} 2880 970 0 1 {name=l315 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 1030 0 1 {name=l316 sig_type=std_logic lab=pbias}
C {capa.sym} 3240 1000 0 0 {name=Cpbias value=10f m=1}
C {lab_pin.sym} 3240 970 0 1 {name=l317 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 3240 1030 0 1 {name=l318 sig_type=std_logic lab=vss}
T {est. wire load} 3280 1045 0 0 0.2 0.2 {}
C {capa.sym} 3600 1000 0 0 {name=Cbase value=10f m=1}
C {lab_pin.sym} 3600 970 0 1 {name=l319 sig_type=std_logic lab=base}
C {lab_pin.sym} 3600 1030 0 1 {name=l320 sig_type=std_logic lab=vss}
T {est. wire load} 3640 1045 0 0 0.2 0.2 {}
C {capa.sym} 3960 1000 0 0 {name=Cbit0 value=10f m=1}
C {lab_pin.sym} 3960 970 0 1 {name=l321 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 3960 1030 0 1 {name=l322 sig_type=std_logic lab=vss}
T {est. wire load} 4000 1045 0 0 0.2 0.2 {}
C {capa.sym} 0 1200 0 0 {name=Cbit1 value=10f m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l323 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 0 1230 0 1 {name=l324 sig_type=std_logic lab=vss}
T {est. wire load} 40 1245 0 0 0.2 0.2 {}
C {capa.sym} 360 1200 0 0 {name=Cbit2 value=10f m=1}
C {lab_pin.sym} 360 1170 0 1 {name=l325 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 360 1230 0 1 {name=l326 sig_type=std_logic lab=vss}
T {est. wire load} 400 1245 0 0 0.2 0.2 {}
C {capa.sym} 720 1200 0 0 {name=Cbit3 value=10f m=1}
C {lab_pin.sym} 720 1170 0 1 {name=l327 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 720 1230 0 1 {name=l328 sig_type=std_logic lab=vss}
T {est. wire load} 760 1245 0 0 0.2 0.2 {}
C {capa.sym} 1080 1200 0 0 {name=Cbit4 value=10f m=1}
C {lab_pin.sym} 1080 1170 0 1 {name=l329 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 1080 1230 0 1 {name=l330 sig_type=std_logic lab=vss}
T {est. wire load} 1120 1245 0 0 0.2 0.2 {}
