v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=inp}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=inn}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=outp}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=outn}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=ib}
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=en}
C {devices/iopin.sym} -400 320 0 0 {name=p8 lab=enb}
T {TAIL BIAS AND CLOCK COMMON MODE} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 200 0 0 {name=R1 L=12 model=res_high_po_1p41 spiceprefix=X mult=1 comment="L=12: 3 kohm puts the clock common mode 0.3 V over the diode"}
C {devices/lab_pin.sym} 0 170 2 0 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 0 230 2 0 {name=l2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -20 200 0 0 {name=l3 sig_type=std_logic lab=vss}
T {L=12: 3 kohm puts the clock common mode 0.3 V over the diode} 20 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M1 W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=8 L=0.5: 100 uA diode"}
C {devices/lab_pin.sym} 320 170 2 0 {name=l4 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 280 200 0 0 {name=l5 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 320 230 2 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 200 2 0 {name=l7 sig_type=std_logic lab=vss}
T {W=8 L=0.5: 100 uA diode} 340 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=1: tails off when disabled"}
C {devices/lab_pin.sym} 620 170 2 0 {name=l8 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 580 200 0 0 {name=l9 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 620 230 2 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 200 2 0 {name=l11 sig_type=std_logic lab=vss}
T {W=1: tails off when disabled} 640 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 200 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X comment="10x10 um: about 200 fF, under 10% loss into the clock gates"}
C {devices/lab_pin.sym} 900 170 2 0 {name=l12 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 900 230 2 0 {name=l13 sig_type=std_logic lab=clkp}
T {10x10 um: about 200 fF, under 10% loss into the clock gates} 920 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X comment="as C1"}
C {devices/lab_pin.sym} 1200 170 2 0 {name=l14 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1200 230 2 0 {name=l15 sig_type=std_logic lab=clkn}
T {as C1} 1220 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 200 0 0 {name=R2 L=20 model=res_high_po_0p35 spiceprefix=X mult=1 comment="L=20: 20 kohm, 40 MHz corner, 4 ns to settle after enable"}
C {devices/lab_pin.sym} 1500 170 2 0 {name=l16 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 1500 230 2 0 {name=l17 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l18 sig_type=std_logic lab=vss}
T {L=20: 20 kohm, 40 MHz corner, 4 ns to settle after enable} 1520 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 400 0 0 {name=R3 L=20 model=res_high_po_0p35 spiceprefix=X mult=1 comment="as R2"}
C {devices/lab_pin.sym} 0 370 2 0 {name=l19 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 0 430 2 0 {name=l20 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -20 400 0 0 {name=l21 sig_type=std_logic lab=vss}
T {as R2} 20 440 0 0 0.15 0.15 {}
T {MASTER LATCH} 0 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M3 W=24 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=24: 1:3 mirror, 300 uA per latch"}
C {devices/lab_pin.sym} 20 770 2 0 {name=l22 sig_type=std_logic lab=mtail}
C {devices/lab_pin.sym} -20 800 0 0 {name=l23 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 830 2 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 800 2 0 {name=l25 sig_type=std_logic lab=vss}
T {W=24: 1:3 mirror, 300 uA per latch} 40 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=M4 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=8: low Vov so 0.1 V of clock steers the tail"}
C {devices/lab_pin.sym} 320 770 2 0 {name=l26 sig_type=std_logic lab=msample}
C {devices/lab_pin.sym} 280 800 0 0 {name=l27 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 320 830 2 0 {name=l28 sig_type=std_logic lab=mtail}
C {devices/lab_pin.sym} 320 800 2 0 {name=l29 sig_type=std_logic lab=vss}
T {W=8: low Vov so 0.1 V of clock steers the tail} 340 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M5 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="as M4"}
C {devices/lab_pin.sym} 620 770 2 0 {name=l30 sig_type=std_logic lab=mhold}
C {devices/lab_pin.sym} 580 800 0 0 {name=l31 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 620 830 2 0 {name=l32 sig_type=std_logic lab=mtail}
C {devices/lab_pin.sym} 620 800 2 0 {name=l33 sig_type=std_logic lab=vss}
T {as M4} 640 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=M6 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=4: tracks the slave output within a half period at 2.5 GHz"}
C {devices/lab_pin.sym} 920 770 2 0 {name=l34 sig_type=std_logic lab=mqn}
C {devices/lab_pin.sym} 880 800 0 0 {name=l35 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 920 830 2 0 {name=l36 sig_type=std_logic lab=msample}
C {devices/lab_pin.sym} 920 800 2 0 {name=l37 sig_type=std_logic lab=vss}
T {W=4: tracks the slave output within a half period at 2.5 GHz} 940 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M7 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="as M6"}
C {devices/lab_pin.sym} 1220 770 2 0 {name=l38 sig_type=std_logic lab=mq}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l39 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1220 830 2 0 {name=l40 sig_type=std_logic lab=msample}
C {devices/lab_pin.sym} 1220 800 2 0 {name=l41 sig_type=std_logic lab=vss}
T {as M6} 1240 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=M8 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=4: hold gain above 1 at fast, res low, 85 C"}
C {devices/lab_pin.sym} 1520 770 2 0 {name=l42 sig_type=std_logic lab=mqn}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l43 sig_type=std_logic lab=mq}
C {devices/lab_pin.sym} 1520 830 2 0 {name=l44 sig_type=std_logic lab=mhold}
C {devices/lab_pin.sym} 1520 800 2 0 {name=l45 sig_type=std_logic lab=vss}
T {W=4: hold gain above 1 at fast, res low, 85 C} 1540 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M9 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="as M8"}
C {devices/lab_pin.sym} 20 970 2 0 {name=l46 sig_type=std_logic lab=mq}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l47 sig_type=std_logic lab=mqn}
C {devices/lab_pin.sym} 20 1030 2 0 {name=l48 sig_type=std_logic lab=mhold}
C {devices/lab_pin.sym} 20 1000 2 0 {name=l49 sig_type=std_logic lab=vss}
T {as M8} 40 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 1000 0 0 {name=R4 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1 comment="L=7.5: 2 kohm, 0.5 V swing, low level above the sample node at slow"}
C {devices/lab_pin.sym} 300 970 2 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 1030 2 0 {name=l51 sig_type=std_logic lab=mq}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l52 sig_type=std_logic lab=vss}
T {L=7.5: 2 kohm, 0.5 V swing, low level above the sample node at slow} 320 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1000 0 0 {name=R5 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1 comment="as R4"}
C {devices/lab_pin.sym} 600 970 2 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 1030 2 0 {name=l54 sig_type=std_logic lab=mqn}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l55 sig_type=std_logic lab=vss}
T {as R4} 620 1040 0 0 0.15 0.15 {}
T {SLAVE LATCH} 0 1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=M10 W=24 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="as M3"}
C {devices/lab_pin.sym} 20 1370 2 0 {name=l56 sig_type=std_logic lab=stail}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l57 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 1430 2 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1400 2 0 {name=l59 sig_type=std_logic lab=vss}
T {as M3} 40 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1400 0 0 {name=M11 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="as M4"}
C {devices/lab_pin.sym} 320 1370 2 0 {name=l60 sig_type=std_logic lab=ssample}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l61 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 320 1430 2 0 {name=l62 sig_type=std_logic lab=stail}
C {devices/lab_pin.sym} 320 1400 2 0 {name=l63 sig_type=std_logic lab=vss}
T {as M4} 340 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1400 0 0 {name=M12 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="as M4"}
C {devices/lab_pin.sym} 620 1370 2 0 {name=l64 sig_type=std_logic lab=shold}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l65 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 620 1430 2 0 {name=l66 sig_type=std_logic lab=stail}
C {devices/lab_pin.sym} 620 1400 2 0 {name=l67 sig_type=std_logic lab=vss}
T {as M4} 640 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1400 0 0 {name=M13 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="as M6"}
C {devices/lab_pin.sym} 920 1370 2 0 {name=l68 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l69 sig_type=std_logic lab=mq}
C {devices/lab_pin.sym} 920 1430 2 0 {name=l70 sig_type=std_logic lab=ssample}
C {devices/lab_pin.sym} 920 1400 2 0 {name=l71 sig_type=std_logic lab=vss}
T {as M6} 940 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=M14 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="as M6"}
C {devices/lab_pin.sym} 1220 1370 2 0 {name=l72 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l73 sig_type=std_logic lab=mqn}
C {devices/lab_pin.sym} 1220 1430 2 0 {name=l74 sig_type=std_logic lab=ssample}
C {devices/lab_pin.sym} 1220 1400 2 0 {name=l75 sig_type=std_logic lab=vss}
T {as M6} 1240 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1400 0 0 {name=M15 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="as M8"}
C {devices/lab_pin.sym} 1520 1370 2 0 {name=l76 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l77 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1520 1430 2 0 {name=l78 sig_type=std_logic lab=shold}
C {devices/lab_pin.sym} 1520 1400 2 0 {name=l79 sig_type=std_logic lab=vss}
T {as M8} 1540 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M16 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="as M8"}
C {devices/lab_pin.sym} 20 1570 2 0 {name=l80 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l81 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 1630 2 0 {name=l82 sig_type=std_logic lab=shold}
C {devices/lab_pin.sym} 20 1600 2 0 {name=l83 sig_type=std_logic lab=vss}
T {as M8} 40 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 1600 0 0 {name=R6 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1 comment="as R4"}
C {devices/lab_pin.sym} 300 1570 2 0 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 1630 2 0 {name=l85 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l86 sig_type=std_logic lab=vss}
T {as R4} 320 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1600 0 0 {name=R7 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1 comment="as R4"}
C {devices/lab_pin.sym} 600 1570 2 0 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 1630 2 0 {name=l88 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l89 sig_type=std_logic lab=vss}
T {as R4} 620 1640 0 0 0.15 0.15 {}
