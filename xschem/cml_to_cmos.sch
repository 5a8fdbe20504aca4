v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -960 -320 0 1 {name=p0 lab=vdd}
C {devices/iopin.sym} -960 160 0 1 {name=p1 lab=vss}
C {devices/iopin.sym} -960 -20 0 1 {name=p2 lab=inp}
C {devices/iopin.sym} -960 40 0 1 {name=p3 lab=inn}
C {devices/iopin.sym} 1320 -140 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -960 -200 0 1 {name=p5 lab=ib}
C {devices/iopin.sym} -960 120 0 1 {name=p6 lab=en}
C {devices/iopin.sym} -960 80 0 1 {name=p7 lab=enb}
T {BIAS AND INPUT COUPLING} -900 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 -140 0 0 {name=R1 L=4 model=res_high_po_0p35 spiceprefix=X mult=1 comment="L=4: 5 kohm lifts the input common mode 0.25 V over the tail Vgs"}
C {sky130_fd_pr/nfet_01v8.sym} -280 80 0 1 {name=M1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=2 L=0.5: 50 uA diode"}
C {sky130_fd_pr/nfet_01v8.sym} -520 80 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=1: tail off when disabled"}
C {sky130_fd_pr/cap_mim_m3_1.sym} -820 -50 2 1 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X comment="7x7 um: about 100 fF against 8 fF of gate"}
C {sky130_fd_pr/cap_mim_m3_1.sym} -540 -50 2 1 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X comment="as C1"}
C {sky130_fd_pr/res_high_po_0p35.sym} -820 -140 2 1 {name=R2 L=40 model=res_high_po_0p35 spiceprefix=X mult=1 comment="L=40: 40 kohm, corner 40 MHz"}
C {sky130_fd_pr/res_high_po_0p35.sym} -540 -140 2 1 {name=R3 L=40 model=res_high_po_0p35 spiceprefix=X mult=1 comment="as R2"}
N -960 -200 -820 -200 {lab=ib}
N -820 -200 -540 -200 {lab=ib}
N -540 -200 -300 -200 {lab=ib}
N -300 -200 -300 -170 {lab=ib}
N -820 -200 -820 -170 {lab=ib}
N -820 -110 -820 -80 {lab=gatep}
C {devices/lab_pin.sym} -820 -80 0 0 {name=l1 sig_type=std_logic lab=gatep}
C {devices/lab_pin.sym} -840 -140 0 0 {name=l2 sig_type=std_logic lab=vss}
N -820 -20 -960 -20 {lab=inp}
N -540 -200 -540 -170 {lab=ib}
N -540 -110 -540 -80 {lab=gaten}
C {devices/lab_pin.sym} -540 -80 0 0 {name=l3 sig_type=std_logic lab=gaten}
C {devices/lab_pin.sym} -560 -140 0 0 {name=l4 sig_type=std_logic lab=vss}
N -540 -20 -540 40 {lab=inn}
N -540 40 -960 40 {lab=inn}
N -300 -110 -300 -30 {lab=nbias}
N -300 -30 -300 0 {lab=nbias}
N -300 0 -300 20 {lab=nbias}
N -300 20 -300 50 {lab=nbias}
C {devices/lab_pin.sym} -300 -30 0 1 {name=l5 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -320 -140 0 0 {name=l6 sig_type=std_logic lab=vss}
N -260 80 -180 80 {lab=nbias}
N -180 80 20 80 {lab=nbias}
N -180 80 -180 20 {lab=nbias}
N -180 20 -300 20 {lab=nbias}
N -500 50 -500 0 {lab=nbias}
N -500 0 -300 0 {lab=nbias}
N -960 80 -540 80 {lab=enb}
N -300 80 -300 110 {lab=vss}
N -300 110 -300 160 {lab=vss}
N -500 80 -500 110 {lab=vss}
N -500 110 -500 160 {lab=vss}
T {L=40: 40 kohm,} -700 -150 0 0 0.15 0.15 {}
T {corner 40 MHz} -700 -135 0 0 0.15 0.15 {}
T {as R2} -420 -150 0 0 0.15 0.15 {}
T {7x7 um: about} -700 -70 0 0 0.15 0.15 {}
T {100 fF against} -700 -55 0 0 0.15 0.15 {}
T {8 fF of gate} -700 -40 0 0 0.15 0.15 {}
T {as C1} -420 -70 0 0 0.15 0.15 {}
T {L=4: 5 kohm lifts the input} -285 -112 0 0 0.15 0.15 {}
T {common mode 0.25 V} -285 -97 0 0 0.15 0.15 {}
T {over the tail Vgs} -285 -82 0 0 0.15 0.15 {}
T {W=2 L=0.5: 50 uA diode} -310 105 0 1 0.15 0.15 {}
T {W=1: tail off} -490 105 0 0 0.15 0.15 {}
T {when disabled} -490 120 0 0 0.15 0.15 {}
T {DIFFERENTIAL TO SINGLE-ENDED} -120 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 80 0 0 {name=M3 W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=6: 1:3 mirror for the slew into the inverter"}
C {sky130_fd_pr/nfet_01v8.sym} -60 -60 0 0 {name=M4 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=4: fully steered by the 0.2 V per side of the last stage"}
C {sky130_fd_pr/nfet_01v8.sym} 180 -60 0 1 {name=M5 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="as M4"}
C {sky130_fd_pr/pfet_01v8.sym} -20 -220 0 1 {name=M6 W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=6: mirror diode, short for speed"}
C {sky130_fd_pr/pfet_01v8.sym} 140 -220 0 0 {name=M7 W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="as M6"}
C {sky130_fd_pr/pfet_01v8.sym} 340 -220 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=1: parks the amplifier output high when disabled"}
N 60 50 60 25 {lab=tail}
N 60 25 60 0 {lab=tail}
C {devices/lab_pin.sym} 60 25 0 1 {name=l7 sig_type=std_logic lab=tail}
N -40 -30 -40 0 {lab=tail}
N -40 0 60 0 {lab=tail}
N 160 -30 160 0 {lab=tail}
N 160 0 60 0 {lab=tail}
N -40 -60 60 -60 {lab=vss}
N 60 -60 160 -60 {lab=vss}
C {devices/lab_wire.sym} 60 -60 0 0 {name=l8 sig_type=std_logic lab=vss}
N -80 -60 -120 -60 {lab=gatep}
C {devices/lab_pin.sym} -120 -60 0 0 {name=l9 sig_type=std_logic lab=gatep}
N 200 -60 240 -60 {lab=gaten}
C {devices/lab_pin.sym} 240 -60 0 1 {name=l10 sig_type=std_logic lab=gaten}
N 0 -220 60 -220 {lab=mirror}
N 60 -220 120 -220 {lab=mirror}
N 60 -220 60 -170 {lab=mirror}
N 60 -170 -40 -170 {lab=mirror}
N -40 -190 -40 -170 {lab=mirror}
N -40 -170 -40 -130 {lab=mirror}
N -40 -130 -40 -90 {lab=mirror}
C {devices/lab_pin.sym} -40 -130 0 0 {name=l11 sig_type=std_logic lab=mirror}
N 160 -190 160 -150 {lab=amp}
N 160 -150 160 -90 {lab=amp}
N 160 -150 360 -150 {lab=amp}
N 360 -150 540 -150 {lab=amp}
C {devices/lab_wire.sym} 160 -150 0 1 {name=l12 sig_type=std_logic lab=amp}
N 360 -190 360 -150 {lab=amp}
C {devices/lab_pin.sym} 320 -220 0 0 {name=l13 sig_type=std_logic lab=en}
N 60 80 60 110 {lab=vss}
N 60 110 60 160 {lab=vss}
N -40 -220 -40 -250 {lab=vdd}
N -40 -250 -40 -320 {lab=vdd}
N 160 -220 160 -250 {lab=vdd}
N 160 -250 160 -320 {lab=vdd}
N 360 -220 360 -250 {lab=vdd}
N 360 -250 360 -320 {lab=vdd}
T {W=6: 1:3 mirror for the slew} 70 105 0 0 0.15 0.15 {}
T {into the inverter} 70 120 0 0 0.15 0.15 {}
T {W=4: fully steered by the} -30 -35 0 0 0.15 0.15 {}
T {0.2 V per side of the last stage} -30 -20 0 0 0.15 0.15 {}
T {as M4} 150 -35 0 1 0.15 0.15 {}
T {W=6: mirror diode, short for speed} -50 -195 0 1 0.15 0.15 {}
T {as M6} 170 -195 0 0 0.15 0.15 {}
T {W=1: parks the amplifier output} 370 -300 0 0 0.15 0.15 {}
T {high when disabled} 370 -285 0 0 0.15 0.15 {}
T {INVERTERS AND ENABLE GATE} 580 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -60 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=1: trip point near 0.8 V for the amplifier swing"}
C {sky130_fd_pr/pfet_01v8.sym} 560 -220 0 0 {name=M10 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=2: as M9"}
C {sky130_fd_pr/nfet_01v8.sym} 760 -60 0 0 {name=M11 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=2: NAND stack of two"}
C {sky130_fd_pr/nfet_01v8.sym} 760 60 0 0 {name=M12 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="as M11"}
C {sky130_fd_pr/pfet_01v8.sym} 760 -220 0 0 {name=M13 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=2: NAND pull-up"}
C {sky130_fd_pr/pfet_01v8.sym} 940 -220 0 0 {name=M14 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="as M13, holds out low when disabled"}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -80 0 0 {name=M15 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=2: 10 fF load in 60 ps"}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -220 0 0 {name=M16 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=4: twice M15 for equal edges"}
N 540 -220 540 -150 {lab=amp}
N 540 -150 540 -60 {lab=amp}
N 580 -190 580 -150 {lab=amp_b}
N 580 -150 580 -90 {lab=amp_b}
N 580 -150 680 -150 {lab=amp_b}
C {devices/lab_wire.sym} 680 -150 0 1 {name=l14 sig_type=std_logic lab=amp_b}
N 740 -220 680 -220 {lab=amp_b}
N 680 -220 680 -150 {lab=amp_b}
N 680 -150 680 -60 {lab=amp_b}
N 680 -60 740 -60 {lab=amp_b}
N 780 -190 780 -140 {lab=gate_n}
N 780 -140 780 -90 {lab=gate_n}
N 960 -190 960 -140 {lab=gate_n}
N 960 -140 780 -140 {lab=gate_n}
N 780 -30 780 0 {lab=stack}
N 780 0 780 30 {lab=stack}
C {devices/lab_pin.sym} 780 0 0 1 {name=l15 sig_type=std_logic lab=stack}
N 780 -60 870 -60 {lab=vss}
C {devices/lab_pin.sym} 870 -60 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -220 0 0 {name=l17 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 740 60 0 0 {name=l18 sig_type=std_logic lab=en}
N 960 -140 1080 -140 {lab=gate_n}
C {devices/lab_wire.sym} 960 -140 0 1 {name=l19 sig_type=std_logic lab=gate_n}
N 1080 -220 1080 -140 {lab=gate_n}
N 1080 -140 1080 -80 {lab=gate_n}
N 1120 -190 1120 -140 {lab=out}
N 1120 -140 1120 -110 {lab=out}
N 1120 -140 1320 -140 {lab=out}
N 580 -60 580 -30 {lab=vss}
N 580 -30 580 160 {lab=vss}
N 780 60 780 90 {lab=vss}
N 780 90 780 160 {lab=vss}
N 1120 -80 1120 -50 {lab=vss}
N 1120 -50 1120 160 {lab=vss}
N 580 -220 580 -250 {lab=vdd}
N 580 -250 580 -320 {lab=vdd}
N 780 -220 780 -250 {lab=vdd}
N 780 -250 780 -320 {lab=vdd}
N 960 -220 960 -250 {lab=vdd}
N 960 -250 960 -320 {lab=vdd}
N 1120 -220 1120 -250 {lab=vdd}
N 1120 -250 1120 -320 {lab=vdd}
T {W=1: trip point near 0.8 V} 590 -35 0 0 0.15 0.15 {}
T {for the amplifier swing} 590 -20 0 0 0.15 0.15 {}
T {W=2: as M9} 590 -195 0 0 0.15 0.15 {}
T {W=2: NAND stack of two} 790 -35 0 0 0.15 0.15 {}
T {as M11} 790 85 0 0 0.15 0.15 {}
T {W=2: NAND pull-up} 790 -195 0 0 0.15 0.15 {}
T {as M13, holds out low} 970 -195 0 0 0.15 0.15 {}
T {when disabled} 970 -180 0 0 0.15 0.15 {}
T {W=2: 10 fF load in 60 ps} 1130 -55 0 0 0.15 0.15 {}
T {W=4: twice M15} 1130 -195 0 0 0.15 0.15 {}
T {for equal edges} 1130 -180 0 0 0.15 0.15 {}
N -960 -320 -40 -320 {lab=vdd}
N -40 -320 160 -320 {lab=vdd}
N 160 -320 360 -320 {lab=vdd}
N 360 -320 580 -320 {lab=vdd}
N 580 -320 780 -320 {lab=vdd}
N 780 -320 960 -320 {lab=vdd}
N 960 -320 1120 -320 {lab=vdd}
N -960 160 -500 160 {lab=vss}
N -500 160 -300 160 {lab=vss}
N -300 160 60 160 {lab=vss}
N 60 160 580 160 {lab=vss}
N 580 160 780 160 {lab=vss}
N 780 160 1120 160 {lab=vss}
