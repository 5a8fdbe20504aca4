v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -200 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -700 -160 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -700 -120 0 0 {name=p2 lab=vtune}
C {devices/iopin.sym} -700 -80 0 0 {name=p3 lab=vctl}
C {devices/iopin.sym} -700 -40 0 0 {name=p4 lab=mid}
C {devices/iopin.sym} -700 0 0 0 {name=p5 lab=midb}
C {devices/iopin.sym} -700 40 0 0 {name=p6 lab=en}
C {devices/iopin.sym} -700 80 0 0 {name=p7 lab=ib}
T {TUNE PATH} -60 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X comment="W=10 low Vt: under 1.2 kohm across the tune range at slow"}
T {W=10 low Vt: under 1.2 kohm} -260 40 0 0 0.15 0.15 {}
T {across the tune range at slow} -260 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 0 2 0 {name=M2 W=20 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X comment="W=20 low Vt: a standard pair reads 90 kohm at mid-rail, slow"}
T {W=20 low Vt: a standard pair} 300 40 0 0 0.15 0.15 {}
T {reads 90 kohm at mid-rail,} 300 60 0 0 0.15 0.15 {}
T {slow} 300 80 0 0 0.15 0.15 {}
N -20 0 -60 0 {lab=midb}
C {devices/lab_pin.sym} -60 0 0 0 {name=l1 sig_type=std_logic lab=midb}
N 240 0 280 0 {lab=mid}
C {devices/lab_pin.sym} 280 0 0 1 {name=l2 sig_type=std_logic lab=mid}
N 20 0 50 0 {lab=vss}
C {devices/lab_pin.sym} 50 0 0 1 {name=l3 sig_type=std_logic lab=vss}
N 200 0 170 0 {lab=vdd}
C {devices/lab_pin.sym} 170 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
N 20 -30 20 -80 {lab=vctl}
N 200 -30 200 -80 {lab=vctl}
N 20 -80 110 -80 {lab=vctl}
N 110 -80 200 -80 {lab=vctl}
N 110 -80 110 -140 {lab=vctl}
N 20 30 20 80 {lab=vtune}
N 200 30 200 80 {lab=vtune}
N 20 80 110 80 {lab=vtune}
N 110 80 200 80 {lab=vtune}
N 110 80 110 140 {lab=vtune}
C {devices/lab_pin.sym} 110 140 0 0 {name=l5 sig_type=std_logic lab=vtune}
T {REPLICA OF THE VARACTOR STEP} -60 230 0 0 0.3 0.3 {}
N 0 320 80 320 {lab=vdd}
N 80 320 320 320 {lab=vdd}
N 320 320 540 320 {lab=vdd}
C {devices/lab_pin.sym} 0 320 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 340 400 0 1 {name=M3 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=16 L=2: strong inversion at 31 uA, Vsg 1.35 V at tt"}
T {W=16 L=2: strong inversion} 200 510 0 0 0.15 0.15 {}
T {at 31 uA, Vsg 1.35 V at tt} 200 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=M4 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=16 L=2: copies the 31 uA of M3 into rep"}
T {W=16 L=2: copies the 31 uA} 640 390 0 0 0.15 0.15 {}
T {of M3 into rep} 640 410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 580 0 0 {name=M7 W=600 L=0.18 nf=120 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=600 nf=120 L=0.18: varactor fingers in weak inversion, well on the source as in the varactor"}
T {W=600 nf=120 L=0.18: varactor} 220 620 0 0 0.15 0.15 {}
T {fingers in weak inversion, well} 220 640 0 0 0.15 0.15 {}
T {on the source as in the varactor} 220 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 560 0 0 {name=R1 L=8.5 model=res_high_po_0p35 spiceprefix=X mult=1 comment="L=8.5: with R2, held sits at 0.913 of rep"}
T {L=8.5: with R2, held sits} 940 530 0 0 0.15 0.15 {}
T {at 0.913 of rep} 940 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 700 0 0 {name=R2 L=98.5 model=res_high_po_0p35 spiceprefix=X mult=1 comment="L=98.5: 9 uA in the divider, 8.6 kohm seen from held"}
T {L=98.5: 9 uA in the divider,} 940 690 0 0 0.15 0.15 {}
T {8.6 kohm seen from held} 940 710 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 400 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=1: holds the replica gates at vdd when off"}
T {W=1: holds the replica} -40 510 0 0 0.15 0.15 {}
T {gates at vdd when off} -40 530 0 0 0.15 0.15 {}
N 80 370 80 320 {lab=vdd}
N 320 370 320 320 {lab=vdd}
N 540 370 540 320 {lab=vdd}
N 80 400 110 400 {lab=vdd}
C {devices/lab_pin.sym} 110 400 0 1 {name=l7 sig_type=std_logic lab=vdd}
N 320 400 290 400 {lab=vdd}
C {devices/lab_pin.sym} 290 400 0 0 {name=l8 sig_type=std_logic lab=vdd}
N 540 400 570 400 {lab=vdd}
C {devices/lab_pin.sym} 570 400 0 1 {name=l9 sig_type=std_logic lab=vdd}
N 40 400 0 400 {lab=en}
C {devices/lab_pin.sym} 0 400 0 0 {name=l10 sig_type=std_logic lab=en}
N 360 400 430 400 {lab=ib}
N 430 400 500 400 {lab=ib}
N 430 400 430 470 {lab=ib}
N 320 430 320 470 {lab=ib}
N 80 430 80 470 {lab=ib}
N 0 470 80 470 {lab=ib}
N 80 470 320 470 {lab=ib}
N 320 470 430 470 {lab=ib}
C {devices/lab_pin.sym} 0 470 0 0 {name=l11 sig_type=std_logic lab=ib}
N 430 470 430 580 {lab=ib}
N 430 580 500 580 {lab=ib}
N 540 430 540 500 {lab=rep}
N 540 500 540 550 {lab=rep}
N 540 500 760 500 {lab=rep}
N 760 500 760 530 {lab=rep}
C {devices/lab_pin.sym} 760 500 0 1 {name=l12 sig_type=std_logic lab=rep}
N 540 580 570 580 {lab=rep}
C {devices/lab_pin.sym} 570 580 0 1 {name=l13 sig_type=std_logic lab=rep}
N 540 610 540 660 {lab=vss}
C {devices/lab_pin.sym} 540 660 0 0 {name=l14 sig_type=std_logic lab=vss}
N 740 560 700 560 {lab=vss}
C {devices/lab_pin.sym} 700 560 0 0 {name=l15 sig_type=std_logic lab=vss}
N 760 590 760 630 {lab=held}
N 760 630 760 670 {lab=held}
N 740 700 700 700 {lab=vss}
C {devices/lab_pin.sym} 700 700 0 0 {name=l16 sig_type=std_logic lab=vss}
N 760 730 760 760 {lab=vss}
C {devices/lab_pin.sym} 760 760 0 0 {name=l17 sig_type=std_logic lab=vss}
T {The held level is vdd less the gap between the Vsg of M3, a long pfet in strong inversion, and the Vsg of M7,} -60 830 0 0 0.2 0.2 {}
T {varactor fingers in weak inversion, scaled by R2/(R1 + R2). The varactor's C-V step puts mid-span at a vctl that} -60 855 0 0 0.2 0.2 {}
T {rises about 0.8 V per volt of vdd, falls 1.3 mV/K and rises with the pfet threshold, and the replica does the same.} -60 880 0 0 0.2 0.2 {}
T {ib comes from the bias block whenever enable is high, so the level has settled before the search begins.} -60 915 0 0 0.2 0.2 {}
T {With enable low ib stops, M8 holds the gates at vdd, and the replica draws nothing.} -60 940 0 0 0.2 0.2 {}
T {HOLD GATE} 740 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M5 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X comment="W=10 low Vt: conducts near mid-rail at the slow corner"}
T {W=10 low Vt: conducts near} 560 40 0 0 0.15 0.15 {}
T {mid-rail at the slow corner} 560 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 0 2 0 {name=M6 W=20 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X comment="W=20 low Vt: a standard pfet is in weak inversion at 0.93 V, slow"}
T {W=20 low Vt: a standard pfet} 1100 40 0 0 0.15 0.15 {}
T {is in weak inversion at 0.93} 1100 60 0 0 0.15 0.15 {}
T {V, slow} 1100 80 0 0 0.15 0.15 {}
N 780 0 740 0 {lab=mid}
C {devices/lab_pin.sym} 740 0 0 0 {name=l18 sig_type=std_logic lab=mid}
N 1040 0 1080 0 {lab=midb}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l19 sig_type=std_logic lab=midb}
N 820 0 850 0 {lab=vss}
C {devices/lab_pin.sym} 850 0 0 1 {name=l20 sig_type=std_logic lab=vss}
N 1000 0 970 0 {lab=vdd}
C {devices/lab_pin.sym} 970 0 0 0 {name=l21 sig_type=std_logic lab=vdd}
N 820 -30 820 -80 {lab=vctl}
N 1000 -30 1000 -80 {lab=vctl}
N 820 -80 910 -80 {lab=vctl}
N 910 -80 1000 -80 {lab=vctl}
N 910 -80 910 -140 {lab=vctl}
N 820 30 820 80 {lab=held}
N 1000 30 1000 80 {lab=held}
N 820 80 910 80 {lab=held}
N 910 80 1000 80 {lab=held}
N 910 80 910 630 {lab=held}
N 910 630 760 630 {lab=held}
C {devices/lab_pin.sym} 910 630 0 1 {name=l22 sig_type=std_logic lab=held}
N 110 -140 910 -140 {lab=vctl}
N 910 -140 1160 -140 {lab=vctl}
C {devices/lab_pin.sym} 1160 -140 0 1 {name=l23 sig_type=std_logic lab=vctl}
