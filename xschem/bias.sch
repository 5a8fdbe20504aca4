v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1000 -520 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -1000 -480 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -1000 -440 0 0 {name=p2 lab=iref}
C {devices/iopin.sym} -1000 -400 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -1000 -360 0 0 {name=p4 lab=enb}
C {devices/iopin.sym} -1000 -320 0 0 {name=p5 lab=ib_vco}
C {devices/iopin.sym} -1000 -280 0 0 {name=p6 lab=ib_buf}
C {devices/iopin.sym} -1000 -240 0 0 {name=p7 lab=ib_ilfd}
C {devices/iopin.sym} -1000 -200 0 0 {name=p8 lab=ib_cml1}
C {devices/iopin.sym} -1000 -160 0 0 {name=p9 lab=ib_cml2}
C {devices/iopin.sym} -1000 -120 0 0 {name=p10 lab=ib_cml3}
C {devices/iopin.sym} -1000 -80 0 0 {name=p11 lab=ib_c2c}
C {devices/iopin.sym} -1000 -40 0 0 {name=p12 lab=ib_tune}
T {REFERENCE DIODE AND NMOS MIRRORS} 380 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=16 L=1: 100 uA diode near 0.8 V, L=1 for Vds match"}
T {W=16 L=1: 100 uA diode near} 40 320 0 0 0.15 0.15 {}
T {0.8 V, L=1 for Vds match} 40 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M2 W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="1:1, feeds the PMOS diode"}
T {1:1, feeds the PMOS diode} 340 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M3 W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="1:1, 100 uA sunk from the ILFD diode, Vdsat 0.15 V"}
T {1:1, 100 uA sunk from the ILFD} 640 320 0 0 0.15 0.15 {}
T {diode, Vdsat 0.15 V} 640 340 0 0 0.15 0.15 {}
T {PMOS DIODE AND SOURCES} -100 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M4 W=16 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=16 L=0.35: 100 uA diode, small gate so the rail settles in 5 ns"}
T {W=16 L=0.35: 100 uA diode,} 340 -160 0 0 0.15 0.15 {}
T {small gate so the rail settles} 340 -140 0 0 0.15 0.15 {}
T {in 5 ns} 340 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -300 0 0 {name=M5 W=34 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=34: 2:1 plus 6% for the lower Vsd at a 0.8 V load"}
T {W=34: 2:1 plus 6% for the} 660 -160 0 0 0.15 0.15 {}
T {lower Vsd at a 0.8 V load} 660 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -300 0 0 {name=M6 W=34 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=34: as M5, 200 uA into the buffer"}
T {W=34: as M5, 200 uA into the} 980 -160 0 0 0.15 0.15 {}
T {buffer} 980 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -300 0 0 {name=M7 W=16 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="1:1, 100 uA to CML stage 1"}
T {1:1, 100 uA to CML stage 1} 1300 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -300 0 0 {name=M8 W=16 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="1:1, 100 uA to CML stage 2"}
T {1:1, 100 uA to CML stage 2} 1620 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -300 0 0 {name=M9 W=16 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="1:1, 100 uA to CML stage 3"}
T {1:1, 100 uA to CML stage 3} 1940 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 -300 0 0 {name=M10 W=8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="1:2, 50 uA to cml_to_cmos"}
T {1:2, 50 uA to cml_to_cmos} 2260 -160 0 0 0.15 0.15 {}
T {POWER-DOWN CLAMPS} -420 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 200 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=1: holds the NMOS gates at vss when off"}
T {W=1: holds the NMOS gates at} -400 460 0 0 0.15 0.15 {}
T {vss when off} -400 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=1: holds the PMOS gates at vdd when off"}
T {W=1: holds the PMOS gates} -280 -160 0 0 0.15 0.15 {}
T {at vdd when off} -280 -140 0 0 0.15 0.15 {}
T {REFERENCE SWITCH} -700 -420 0 0 0.3 0.3 {}
T {In power-down the switch opens, so the iref pin} -700 -390 0 0 0.2 0.2 {}
T {rests high on its source and draws nothing.} -700 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -640 -100 0 0 {name=M13 W=8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=8 L=0.35: passes 100 uA at tt and fast, leaks 0.2 nA off at fast"}
T {W=8 L=0.35: passes 100 uA at} -900 -60 0 0 0.15 0.15 {}
T {tt and fast, leaks 0.2 nA off} -900 -40 0 0 0.15 0.15 {}
T {at fast} -900 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -100 0 1 {name=M14 W=24 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=24 L=0.35: carries the current at slow, pin 1.34 V at 1.62 V supply"}
T {W=24 L=0.35: carries the} -480 0 0 0 0.15 0.15 {}
T {current at slow, pin 1.34 V at} -480 20 0 0 0.15 0.15 {}
T {1.62 V supply} -480 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M15 W=5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=5 L=1: 31 uA sunk from the tune_hold replica diode"}
T {W=5 L=1: 31 uA sunk from the} 940 320 0 0 0.15 0.15 {}
T {tune_hold replica diode} 940 340 0 0 0.15 0.15 {}
N -280 230 -280 300 {lab=vss}
N -280 200 -250 200 {lab=vss}
C {devices/lab_pin.sym} -250 200 0 1 {name=l1 sig_type=std_logic lab=vss}
N 20 230 20 300 {lab=vss}
N 20 200 50 200 {lab=vss}
C {devices/lab_pin.sym} 50 200 0 1 {name=l2 sig_type=std_logic lab=vss}
N 320 230 320 300 {lab=vss}
N 320 200 350 200 {lab=vss}
C {devices/lab_pin.sym} 350 200 0 1 {name=l3 sig_type=std_logic lab=vss}
N 620 230 620 300 {lab=vss}
N 620 200 650 200 {lab=vss}
C {devices/lab_pin.sym} 650 200 0 1 {name=l4 sig_type=std_logic lab=vss}
N 920 230 920 300 {lab=vss}
N 920 200 950 200 {lab=vss}
C {devices/lab_pin.sym} 950 200 0 1 {name=l5 sig_type=std_logic lab=vss}
N -20 200 -20 120 {lab=ngate}
N 280 200 280 120 {lab=ngate}
N 580 200 580 120 {lab=ngate}
N 880 200 880 120 {lab=ngate}
N 20 170 20 120 {lab=ngate}
N -280 170 -280 120 {lab=ngate}
N -520 120 -280 120 {lab=ngate}
N -280 120 -20 120 {lab=ngate}
N -20 120 20 120 {lab=ngate}
N 20 120 280 120 {lab=ngate}
N 280 120 580 120 {lab=ngate}
N 580 120 880 120 {lab=ngate}
C {devices/lab_pin.sym} -520 120 0 0 {name=l6 sig_type=std_logic lab=ngate}
N -400 300 -280 300 {lab=vss}
N -280 300 20 300 {lab=vss}
N 20 300 320 300 {lab=vss}
N 320 300 620 300 {lab=vss}
N 620 300 920 300 {lab=vss}
C {devices/lab_pin.sym} -400 300 0 0 {name=l7 sig_type=std_logic lab=vss}
N -320 200 -360 200 {lab=enb}
C {devices/lab_pin.sym} -360 200 0 0 {name=l8 sig_type=std_logic lab=enb}
N 620 170 620 60 {lab=ib_ilfd}
C {devices/lab_pin.sym} 620 60 0 1 {name=l9 sig_type=std_logic lab=ib_ilfd}
N 920 170 920 60 {lab=ib_tune}
C {devices/lab_pin.sym} 920 60 0 1 {name=l10 sig_type=std_logic lab=ib_tune}
N 320 170 320 -220 {lab=pbias}
N 20 -330 20 -400 {lab=vdd}
N 20 -300 50 -300 {lab=vdd}
C {devices/lab_pin.sym} 50 -300 0 1 {name=l11 sig_type=std_logic lab=vdd}
N 320 -330 320 -400 {lab=vdd}
N 320 -300 350 -300 {lab=vdd}
C {devices/lab_pin.sym} 350 -300 0 1 {name=l12 sig_type=std_logic lab=vdd}
N 280 -300 280 -220 {lab=pbias}
N 640 -330 640 -400 {lab=vdd}
N 640 -300 670 -300 {lab=vdd}
C {devices/lab_pin.sym} 670 -300 0 1 {name=l13 sig_type=std_logic lab=vdd}
N 600 -300 600 -220 {lab=pbias}
N 960 -330 960 -400 {lab=vdd}
N 960 -300 990 -300 {lab=vdd}
C {devices/lab_pin.sym} 990 -300 0 1 {name=l14 sig_type=std_logic lab=vdd}
N 920 -300 920 -220 {lab=pbias}
N 1280 -330 1280 -400 {lab=vdd}
N 1280 -300 1310 -300 {lab=vdd}
C {devices/lab_pin.sym} 1310 -300 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 1240 -300 1240 -220 {lab=pbias}
N 1600 -330 1600 -400 {lab=vdd}
N 1600 -300 1630 -300 {lab=vdd}
C {devices/lab_pin.sym} 1630 -300 0 1 {name=l16 sig_type=std_logic lab=vdd}
N 1560 -300 1560 -220 {lab=pbias}
N 1920 -330 1920 -400 {lab=vdd}
N 1920 -300 1950 -300 {lab=vdd}
C {devices/lab_pin.sym} 1950 -300 0 1 {name=l17 sig_type=std_logic lab=vdd}
N 1880 -300 1880 -220 {lab=pbias}
N 2240 -330 2240 -400 {lab=vdd}
N 2240 -300 2270 -300 {lab=vdd}
C {devices/lab_pin.sym} 2270 -300 0 1 {name=l18 sig_type=std_logic lab=vdd}
N 2200 -300 2200 -220 {lab=pbias}
N 320 -270 320 -220 {lab=pbias}
N 20 -270 20 -220 {lab=pbias}
N 20 -220 280 -220 {lab=pbias}
N 280 -220 320 -220 {lab=pbias}
N 320 -220 600 -220 {lab=pbias}
N 600 -220 920 -220 {lab=pbias}
N 920 -220 1240 -220 {lab=pbias}
N 1240 -220 1560 -220 {lab=pbias}
N 1560 -220 1880 -220 {lab=pbias}
N 1880 -220 2200 -220 {lab=pbias}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l19 sig_type=std_logic lab=pbias}
N -60 -400 20 -400 {lab=vdd}
N 20 -400 320 -400 {lab=vdd}
N 320 -400 640 -400 {lab=vdd}
N 640 -400 960 -400 {lab=vdd}
N 960 -400 1280 -400 {lab=vdd}
N 1280 -400 1600 -400 {lab=vdd}
N 1600 -400 1920 -400 {lab=vdd}
N 1920 -400 2240 -400 {lab=vdd}
C {devices/lab_pin.sym} -60 -400 0 0 {name=l20 sig_type=std_logic lab=vdd}
N -20 -300 -60 -300 {lab=en}
C {devices/lab_pin.sym} -60 -300 0 0 {name=l21 sig_type=std_logic lab=en}
N 640 -270 640 -180 {lab=ib_vco}
C {devices/lab_pin.sym} 640 -180 0 1 {name=l22 sig_type=std_logic lab=ib_vco}
N 960 -270 960 -180 {lab=ib_buf}
C {devices/lab_pin.sym} 960 -180 0 1 {name=l23 sig_type=std_logic lab=ib_buf}
N 1280 -270 1280 -180 {lab=ib_cml1}
C {devices/lab_pin.sym} 1280 -180 0 1 {name=l24 sig_type=std_logic lab=ib_cml1}
N 1600 -270 1600 -180 {lab=ib_cml2}
C {devices/lab_pin.sym} 1600 -180 0 1 {name=l25 sig_type=std_logic lab=ib_cml2}
N 1920 -270 1920 -180 {lab=ib_cml3}
C {devices/lab_pin.sym} 1920 -180 0 1 {name=l26 sig_type=std_logic lab=ib_cml3}
N 2240 -270 2240 -180 {lab=ib_c2c}
C {devices/lab_pin.sym} 2240 -180 0 1 {name=l27 sig_type=std_logic lab=ib_c2c}
N -660 -100 -700 -100 {lab=en}
C {devices/lab_pin.sym} -700 -100 0 0 {name=l28 sig_type=std_logic lab=en}
N -380 -100 -340 -100 {lab=enb}
C {devices/lab_pin.sym} -340 -100 0 1 {name=l29 sig_type=std_logic lab=enb}
N -620 -100 -590 -100 {lab=vss}
C {devices/lab_pin.sym} -590 -100 0 1 {name=l30 sig_type=std_logic lab=vss}
N -420 -100 -450 -100 {lab=vdd}
C {devices/lab_pin.sym} -450 -100 0 0 {name=l31 sig_type=std_logic lab=vdd}
N -620 -130 -620 -180 {lab=iref}
N -420 -130 -420 -180 {lab=iref}
N -620 -180 -520 -180 {lab=iref}
N -520 -180 -420 -180 {lab=iref}
N -520 -180 -520 -240 {lab=iref}
C {devices/lab_pin.sym} -520 -240 0 0 {name=l32 sig_type=std_logic lab=iref}
N -620 -70 -620 -20 {lab=ngate}
N -420 -70 -420 -20 {lab=ngate}
N -620 -20 -520 -20 {lab=ngate}
N -520 -20 -420 -20 {lab=ngate}
N -520 -20 -520 120 {lab=ngate}
