v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=iref}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=enb}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=ib_vco}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=ib_buf}
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=ib_ilfd}
C {devices/iopin.sym} -400 320 0 0 {name=p8 lab=ib_cml1}
C {devices/iopin.sym} -400 360 0 0 {name=p9 lab=ib_cml2}
C {devices/iopin.sym} -400 400 0 0 {name=p10 lab=ib_cml3}
C {devices/iopin.sym} -400 440 0 0 {name=p11 lab=ib_c2c}
T {REFERENCE DIODE AND NMOS MIRRORS} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=16 L=1: 100 uA diode near 0.8 V, L=1 for Vds match"}
C {devices/lab_pin.sym} 20 170 2 0 {name=l1 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 20 230 2 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 2 0 {name=l4 sig_type=std_logic lab=vss}
T {W=16 L=1: 100 uA diode near
0.8 V, L=1 for Vds match} 40 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M2 W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="1:1, feeds the PMOS diode"}
C {devices/lab_pin.sym} 320 170 2 0 {name=l5 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 280 200 0 0 {name=l6 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 320 230 2 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 200 2 0 {name=l8 sig_type=std_logic lab=vss}
T {1:1, feeds the PMOS diode} 340 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M3 W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="1:1, 100 uA sunk from the ILFD diode, Vdsat 0.15 V"}
C {devices/lab_pin.sym} 620 170 2 0 {name=l9 sig_type=std_logic lab=ib_ilfd}
C {devices/lab_pin.sym} 580 200 0 0 {name=l10 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 620 230 2 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 200 2 0 {name=l12 sig_type=std_logic lab=vss}
T {1:1, 100 uA sunk from the ILFD
diode, Vdsat 0.15 V} 640 240 0 0 0.15 0.15 {}
T {PMOS DIODE AND SOURCES} 0 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M4 W=16 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=16 L=0.35: 100 uA diode, small gate so the rail settles in 5 ns"}
C {devices/lab_pin.sym} 20 630 2 0 {name=l13 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -20 600 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 570 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 600 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {W=16 L=0.35: 100 uA diode,
small gate so the rail settles
in 5 ns} 40 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=M5 W=34 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=34: 2:1 plus 6% for the lower Vsd at a 0.8 V load"}
C {devices/lab_pin.sym} 320 630 2 0 {name=l17 sig_type=std_logic lab=ib_vco}
C {devices/lab_pin.sym} 280 600 0 0 {name=l18 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 320 570 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 600 2 0 {name=l20 sig_type=std_logic lab=vdd}
T {W=34: 2:1 plus 6% for the
lower Vsd at a 0.8 V load} 340 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M6 W=34 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=34: as M5, 200 uA into the buffer"}
C {devices/lab_pin.sym} 620 630 2 0 {name=l21 sig_type=std_logic lab=ib_buf}
C {devices/lab_pin.sym} 580 600 0 0 {name=l22 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 620 570 2 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 600 2 0 {name=l24 sig_type=std_logic lab=vdd}
T {W=34: as M5, 200 uA into the
buffer} 640 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=M7 W=16 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="1:1, 100 uA to CML stage 1"}
C {devices/lab_pin.sym} 920 630 2 0 {name=l25 sig_type=std_logic lab=ib_cml1}
C {devices/lab_pin.sym} 880 600 0 0 {name=l26 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 920 570 2 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 600 2 0 {name=l28 sig_type=std_logic lab=vdd}
T {1:1, 100 uA to CML stage 1} 940 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M8 W=16 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="1:1, 100 uA to CML stage 2"}
C {devices/lab_pin.sym} 1220 630 2 0 {name=l29 sig_type=std_logic lab=ib_cml2}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l30 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1220 570 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 600 2 0 {name=l32 sig_type=std_logic lab=vdd}
T {1:1, 100 uA to CML stage 2} 1240 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=M9 W=16 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="1:1, 100 uA to CML stage 3"}
C {devices/lab_pin.sym} 1520 630 2 0 {name=l33 sig_type=std_logic lab=ib_cml3}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l34 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1520 570 2 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 600 2 0 {name=l36 sig_type=std_logic lab=vdd}
T {1:1, 100 uA to CML stage 3} 1540 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M10 W=8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="1:2, 50 uA to cml_to_cmos"}
C {devices/lab_pin.sym} 20 830 2 0 {name=l37 sig_type=std_logic lab=ib_c2c}
C {devices/lab_pin.sym} -20 800 0 0 {name=l38 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 770 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 800 2 0 {name=l40 sig_type=std_logic lab=vdd}
T {1:2, 50 uA to cml_to_cmos} 40 840 0 0 0.15 0.15 {}
T {POWER-DOWN CLAMPS} 0 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=1: holds the NMOS gates at vss when off"}
C {devices/lab_pin.sym} 20 1170 2 0 {name=l41 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l42 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 1230 2 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l44 sig_type=std_logic lab=vss}
T {W=1: holds the NMOS gates at
vss when off} 40 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=1: holds the PMOS gates at vdd when off"}
C {devices/lab_pin.sym} 320 1230 2 0 {name=l45 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l46 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 320 1170 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1200 2 0 {name=l48 sig_type=std_logic lab=vdd}
T {W=1: holds the PMOS gates at
vdd when off} 340 1240 0 0 0.15 0.15 {}
T {REFERENCE SWITCH} 0 1400 0 0 0.3 0.3 {}
T {In power-down the switch opens, so the iref pin rests high on its source and draws nothing.} 0 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M13 W=8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=8 L=0.35: passes 100 uA at tt and fast, leaks 0.2 nA off at fast"}
T {W=8 L=0.35: passes 100 uA at
tt and fast, leaks 0.2 nA off
at fast} 40 1640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1570 2 0 {name=l50 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l51 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 1630 2 0 {name=l52 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 20 1600 2 0 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1600 0 0 {name=M14 W=24 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=24 L=0.35: carries the current at slow, pin 1.34 V at 1.62 V supply"}
T {W=24 L=0.35: carries the
current at slow, pin 1.34 V at
1.62 V supply} 340 1640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 1570 2 0 {name=l54 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l55 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 320 1630 2 0 {name=l56 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 320 1600 2 0 {name=l57 sig_type=std_logic lab=vdd}
