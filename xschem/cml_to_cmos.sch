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
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=ib}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=en}
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=enb}
T {BIAS AND INPUT COUPLING} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 200 0 0 {name=R1 L=4 model=res_high_po_0p35 spiceprefix=X mult=1 comment="L=4: 5 kohm lifts the input common mode 0.25 V over the tail Vgs"}
C {devices/lab_pin.sym} 0 170 2 0 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 0 230 2 0 {name=l2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -20 200 0 0 {name=l3 sig_type=std_logic lab=vss}
T {L=4: 5 kohm lifts the input common mode 0.25 V over the tail Vgs} 20 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=2 L=0.5: 50 uA diode"}
C {devices/lab_pin.sym} 320 170 2 0 {name=l4 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 280 200 0 0 {name=l5 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 320 230 2 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 200 2 0 {name=l7 sig_type=std_logic lab=vss}
T {W=2 L=0.5: 50 uA diode} 340 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=1: tail off when disabled"}
C {devices/lab_pin.sym} 620 170 2 0 {name=l8 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 580 200 0 0 {name=l9 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 620 230 2 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 200 2 0 {name=l11 sig_type=std_logic lab=vss}
T {W=1: tail off when disabled} 640 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 200 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X comment="7x7 um: about 100 fF against 8 fF of gate"}
C {devices/lab_pin.sym} 900 170 2 0 {name=l12 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 900 230 2 0 {name=l13 sig_type=std_logic lab=gatep}
T {7x7 um: about 100 fF against 8 fF of gate} 920 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X comment="as C1"}
C {devices/lab_pin.sym} 1200 170 2 0 {name=l14 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1200 230 2 0 {name=l15 sig_type=std_logic lab=gaten}
T {as C1} 1220 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 200 0 0 {name=R2 L=40 model=res_high_po_0p35 spiceprefix=X mult=1 comment="L=40: 40 kohm, corner 40 MHz"}
C {devices/lab_pin.sym} 1500 170 2 0 {name=l16 sig_type=std_logic lab=gatep}
C {devices/lab_pin.sym} 1500 230 2 0 {name=l17 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l18 sig_type=std_logic lab=vss}
T {L=40: 40 kohm, corner 40 MHz} 1520 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 400 0 0 {name=R3 L=40 model=res_high_po_0p35 spiceprefix=X mult=1 comment="as R2"}
C {devices/lab_pin.sym} 0 370 2 0 {name=l19 sig_type=std_logic lab=gaten}
C {devices/lab_pin.sym} 0 430 2 0 {name=l20 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -20 400 0 0 {name=l21 sig_type=std_logic lab=vss}
T {as R2} 20 440 0 0 0.15 0.15 {}
T {DIFFERENTIAL TO SINGLE-ENDED} 0 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M3 W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=6: 1:3 mirror for the slew into the inverter"}
C {devices/lab_pin.sym} 20 770 2 0 {name=l22 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 800 0 0 {name=l23 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 830 2 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 800 2 0 {name=l25 sig_type=std_logic lab=vss}
T {W=6: 1:3 mirror for the slew into the inverter} 40 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=M4 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=4: fully steered by the 0.2 V per side of the last stage"}
C {devices/lab_pin.sym} 320 770 2 0 {name=l26 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 280 800 0 0 {name=l27 sig_type=std_logic lab=gatep}
C {devices/lab_pin.sym} 320 830 2 0 {name=l28 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 800 2 0 {name=l29 sig_type=std_logic lab=vss}
T {W=4: fully steered by the 0.2 V per side of the last stage} 340 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M5 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="as M4"}
C {devices/lab_pin.sym} 620 770 2 0 {name=l30 sig_type=std_logic lab=amp}
C {devices/lab_pin.sym} 580 800 0 0 {name=l31 sig_type=std_logic lab=gaten}
C {devices/lab_pin.sym} 620 830 2 0 {name=l32 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 800 2 0 {name=l33 sig_type=std_logic lab=vss}
T {as M4} 640 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=M6 W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=6: mirror diode, short for speed"}
C {devices/lab_pin.sym} 920 830 2 0 {name=l34 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 880 800 0 0 {name=l35 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 920 770 2 0 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 800 2 0 {name=l37 sig_type=std_logic lab=vdd}
T {W=6: mirror diode, short for speed} 940 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M7 W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="as M6"}
C {devices/lab_pin.sym} 1220 830 2 0 {name=l38 sig_type=std_logic lab=amp}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l39 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1220 770 2 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 800 2 0 {name=l41 sig_type=std_logic lab=vdd}
T {as M6} 1240 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=1: parks the amplifier output high when disabled"}
C {devices/lab_pin.sym} 1520 830 2 0 {name=l42 sig_type=std_logic lab=amp}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l43 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1520 770 2 0 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 800 2 0 {name=l45 sig_type=std_logic lab=vdd}
T {W=1: parks the amplifier output high when disabled} 1540 840 0 0 0.15 0.15 {}
T {INVERTERS AND ENABLE GATE} 0 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=1: trip point near 0.8 V for the amplifier swing"}
C {devices/lab_pin.sym} 20 1170 2 0 {name=l46 sig_type=std_logic lab=amp_b}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l47 sig_type=std_logic lab=amp}
C {devices/lab_pin.sym} 20 1230 2 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l49 sig_type=std_logic lab=vss}
T {W=1: trip point near 0.8 V for the amplifier swing} 40 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=M10 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=2: as M9"}
C {devices/lab_pin.sym} 320 1230 2 0 {name=l50 sig_type=std_logic lab=amp_b}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l51 sig_type=std_logic lab=amp}
C {devices/lab_pin.sym} 320 1170 2 0 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1200 2 0 {name=l53 sig_type=std_logic lab=vdd}
T {W=2: as M9} 340 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M11 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=2: NAND stack of two"}
C {devices/lab_pin.sym} 620 1170 2 0 {name=l54 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l55 sig_type=std_logic lab=amp_b}
C {devices/lab_pin.sym} 620 1230 2 0 {name=l56 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 620 1200 2 0 {name=l57 sig_type=std_logic lab=vss}
T {W=2: NAND stack of two} 640 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=M12 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="as M11"}
C {devices/lab_pin.sym} 920 1170 2 0 {name=l58 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l59 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 920 1230 2 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1200 2 0 {name=l61 sig_type=std_logic lab=vss}
T {as M11} 940 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=M13 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=2: NAND pull-up"}
C {devices/lab_pin.sym} 1220 1230 2 0 {name=l62 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l63 sig_type=std_logic lab=amp_b}
C {devices/lab_pin.sym} 1220 1170 2 0 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1200 2 0 {name=l65 sig_type=std_logic lab=vdd}
T {W=2: NAND pull-up} 1240 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1200 0 0 {name=M14 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="as M13, holds out low when disabled"}
C {devices/lab_pin.sym} 1520 1230 2 0 {name=l66 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l67 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1520 1170 2 0 {name=l68 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 1200 2 0 {name=l69 sig_type=std_logic lab=vdd}
T {as M13, holds out low when disabled} 1540 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=M15 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=2: 10 fF load in 60 ps"}
C {devices/lab_pin.sym} 20 1370 2 0 {name=l70 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l71 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 20 1430 2 0 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1400 2 0 {name=l73 sig_type=std_logic lab=vss}
T {W=2: 10 fF load in 60 ps} 40 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1400 0 0 {name=M16 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=4: twice M15 for equal edges"}
C {devices/lab_pin.sym} 320 1430 2 0 {name=l74 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l75 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 320 1370 2 0 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1400 2 0 {name=l77 sig_type=std_logic lab=vdd}
T {W=4: twice M15 for equal edges} 340 1440 0 0 0.15 0.15 {}
