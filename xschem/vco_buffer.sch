v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -260 0 1 {name=p0 lab=vdd}
C {devices/iopin.sym} -700 400 0 1 {name=p1 lab=vss}
C {devices/iopin.sym} -700 80 0 1 {name=p2 lab=inp}
C {devices/iopin.sym} 760 80 0 0 {name=p3 lab=inn}
C {devices/iopin.sym} -700 -50 0 1 {name=p4 lab=inj}
C {devices/iopin.sym} -700 280 0 1 {name=p5 lab=ib}
C {devices/iopin.sym} -700 200 0 1 {name=p6 lab=en}
C {devices/iopin.sym} -700 330 0 1 {name=p7 lab=enb}
T {not used} -780 215 0 0 0.15 0.15 {}
T {TAIL MIRROR} -500 225 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -240 330 0 1 {name=M1 W=8 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=8 L=0.3: 200 uA diode"}
C {sky130_fd_pr/nfet_01v8.sym} -540 330 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=1: holds the diode gate at vss when disabled"}
C {sky130_fd_pr/nfet_01v8.sym} -20 330 0 0 {name=M3 W=160 L=0.3 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=160: 1:20 of the diode, 3.3 mA at a 0.36 V tail"}
N -220 330 -140 330 {lab=ib}
N -140 330 -40 330 {lab=ib}
N -140 330 -140 280 {lab=ib}
N -140 280 -260 280 {lab=ib}
N -260 280 -260 300 {lab=ib}
N -700 280 -520 280 {lab=ib}
N -520 280 -260 280 {lab=ib}
N -520 280 -520 300 {lab=ib}
N -700 330 -560 330 {lab=enb}
N -260 330 -260 360 {lab=vss}
N -260 360 -260 400 {lab=vss}
N -520 330 -520 360 {lab=vss}
N -520 360 -520 400 {lab=vss}
N 0 330 0 360 {lab=vss}
N 0 360 0 400 {lab=vss}
T {W=8 L=0.3: 200 uA diode} -270 360 0 1 0.15 0.15 {}
T {W=1: holds the diode gate} -510 360 0 0 0.15 0.15 {}
T {at vss when disabled} -510 375 0 0 0.15 0.15 {}
T {W=160: 1:20 of the diode,} 10 360 0 0 0.15 0.15 {}
T {3.3 mA at a 0.36 V tail} 10 375 0 0 0.15 0.15 {}
T {INPUT BIAS} 380 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 150 0 1 {name=M4 W=2 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=2 L=0.18: divider switch, opens when disabled; L=0.15 leaks 50 nA at fast"}
C {sky130_fd_pr/res_high_po.sym} 620 240 0 1 {name=R1 W=0.35 L=32 model=res_high_po spiceprefix=X mult=1 comment="30k: divider top, vb near 1.2 V"}
C {sky130_fd_pr/res_high_po.sym} 620 330 0 1 {name=R2 W=0.35 L=65 model=res_high_po spiceprefix=X mult=1 comment="60k: divider bottom, pulls vb to vss when disabled"}
N 620 150 620 120 {lab=vdd}
N 620 120 620 100 {lab=vdd}
C {devices/lab_pin.sym} 620 100 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 150 0 1 {name=l2 sig_type=std_logic lab=enb}
N 620 180 620 195 {lab=bias_top}
N 620 195 620 210 {lab=bias_top}
C {devices/lab_pin.sym} 620 195 0 1 {name=l3 sig_type=std_logic lab=bias_top}
N 620 270 620 285 {lab=vb}
N 620 285 620 300 {lab=vb}
C {devices/lab_pin.sym} 620 285 0 1 {name=l4 sig_type=std_logic lab=vb}
N 620 360 620 400 {lab=vss}
C {devices/lab_pin.sym} 640 240 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 330 0 1 {name=l6 sig_type=std_logic lab=vss}
T {W=2 L=0.18: divider switch, opens when disabled.} 520 140 0 1 0.15 0.15 {}
T {L=0.15 leaks 50 nA at fast} 520 155 0 1 0.15 0.15 {}
T {30k: divider top, vb near 1.2 V} 520 235 0 1 0.15 0.15 {}
T {60k: divider bottom,} 520 320 0 1 0.15 0.15 {}
T {pulls vb to vss when disabled} 520 335 0 1 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -420 50 2 1 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X comment="98 fF: passes most of the tank swing to the gate"}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 50 2 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X comment="98 fF: passes most of the tank swing to the gate"}
C {sky130_fd_pr/res_high_po.sym} -260 30 2 1 {name=R3 W=0.35 L=21 model=res_high_po spiceprefix=X mult=1 comment="20k: gate bias, corner far below 4.9 GHz"}
C {sky130_fd_pr/res_high_po.sym} 260 30 2 0 {name=R4 W=0.35 L=21 model=res_high_po spiceprefix=X mult=1 comment="20k: gate bias, corner far below 4.9 GHz"}
T {DIFFERENTIAL PAIR AND LOADS} -200 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -140 0 0 0 {name=M5 W=40 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=40: switches fully on the tank swing"}
C {sky130_fd_pr/nfet_01v8.sym} 140 0 0 1 {name=M6 W=40 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=40: switches fully on the tank swing"}
C {sky130_fd_pr/res_high_po.sym} -120 -180 0 0 {name=R5 W=5.73 L=6.04 model=res_high_po spiceprefix=X mult=1 comment="400 ohm: 1.3 V swing at 3.3 mA"}
C {sky130_fd_pr/res_high_po.sym} 120 -180 0 1 {name=R6 W=5.73 L=6.04 model=res_high_po spiceprefix=X mult=1 comment="400 ohm: 1.3 V swing at 3.3 mA"}
N -160 0 -260 0 {lab=gate_p}
N -260 0 -420 0 {lab=gate_p}
N -420 0 -420 20 {lab=gate_p}
C {devices/lab_wire.sym} -260 0 0 0 {name=l7 sig_type=std_logic lab=gate_p}
N -420 80 -700 80 {lab=inp}
N -260 60 -260 90 {lab=vb}
C {devices/lab_pin.sym} -260 90 0 0 {name=l8 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} -280 30 0 0 {name=l9 sig_type=std_logic lab=vss}
N -120 -210 -120 -260 {lab=vdd}
N -120 -150 -120 -110 {lab=drive}
N -120 -110 -120 -30 {lab=drive}
C {devices/lab_pin.sym} -140 -180 0 0 {name=l10 sig_type=std_logic lab=vss}
N -120 30 -120 60 {lab=tail}
N -120 60 0 60 {lab=tail}
N 160 0 260 0 {lab=gate_n}
N 260 0 420 0 {lab=gate_n}
N 420 0 420 20 {lab=gate_n}
C {devices/lab_wire.sym} 260 0 0 1 {name=l11 sig_type=std_logic lab=gate_n}
N 420 80 760 80 {lab=inn}
N 260 60 260 90 {lab=vb}
C {devices/lab_pin.sym} 260 90 0 1 {name=l12 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 280 30 0 1 {name=l13 sig_type=std_logic lab=vss}
N 120 -210 120 -260 {lab=vdd}
N 120 -150 120 -110 {lab=dummy}
N 120 -110 120 -30 {lab=dummy}
C {devices/lab_pin.sym} 140 -180 0 1 {name=l14 sig_type=std_logic lab=vss}
N 120 30 120 60 {lab=tail}
N 120 60 0 60 {lab=tail}
N -700 -260 -120 -260 {lab=vdd}
N -120 -260 120 -260 {lab=vdd}
N 120 -260 600 -260 {lab=vdd}
N -700 400 -520 400 {lab=vss}
N -520 400 -260 400 {lab=vss}
N -260 400 0 400 {lab=vss}
N 0 400 620 400 {lab=vss}
N -120 0 0 0 {lab=vss}
N 0 0 120 0 {lab=vss}
C {devices/lab_wire.sym} 0 0 0 0 {name=l15 sig_type=std_logic lab=vss}
N 0 60 0 100 {lab=tail}
N 0 100 0 300 {lab=tail}
C {devices/lab_pin.sym} 0 100 0 1 {name=l16 sig_type=std_logic lab=tail}
T {W=40: switches fully} -110 30 0 0 0.15 0.15 {}
T {on the tank swing} -110 45 0 0 0.15 0.15 {}
T {W=40: switches fully} 110 30 0 1 0.15 0.15 {}
T {on the tank swing} 110 45 0 1 0.15 0.15 {}
T {400 ohm: 1.3 V swing} -105 -150 0 0 0.15 0.15 {}
T {at 3.3 mA} -105 -135 0 0 0.15 0.15 {}
T {400 ohm: 1.3 V swing} 105 -150 0 1 0.15 0.15 {}
T {at 3.3 mA} 105 -135 0 1 0.15 0.15 {}
T {98 fF: passes most of} -500 20 0 1 0.15 0.15 {}
T {the tank swing to the gate} -500 35 0 1 0.15 0.15 {}
T {98 fF: passes most of} 500 20 0 0 0.15 0.15 {}
T {the tank swing to the gate} 500 35 0 0 0.15 0.15 {}
T {20k: gate bias,} -245 65 0 0 0.15 0.15 {}
T {corner far below 4.9 GHz} -245 80 0 0 0.15 0.15 {}
T {20k: gate bias,} 245 65 0 1 0.15 0.15 {}
T {corner far below 4.9 GHz} 245 80 0 1 0.15 0.15 {}
T {OUTPUT COUPLING} -600 -150 0 0 0.3 0.3 {}
T {DUMMY LOAD} 330 -230 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -320 -80 0 0 {name=C3 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X comment="290 fF: six times the injection gate"}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -80 0 1 {name=C4 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X comment="290 fF: six times the injection gate"}
C {sky130_fd_pr/pfet_01v8.sym} 580 -50 0 0 {name=M7 W=45 L=0.18 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="copy of the ILFD injection device"}
C {sky130_fd_pr/res_high_po.sym} 460 -100 0 0 {name=R7 W=0.35 L=9.8 model=res_high_po spiceprefix=X mult=1 comment="gate bias of the dummy, same RC as the ILFD side"}
N -120 -110 -320 -110 {lab=drive}
C {devices/lab_wire.sym} -120 -110 0 0 {name=l17 sig_type=std_logic lab=drive}
N -320 -50 -700 -50 {lab=inj}
N 120 -110 320 -110 {lab=dummy}
C {devices/lab_wire.sym} 120 -110 0 1 {name=l18 sig_type=std_logic lab=dummy}
N 320 -50 460 -50 {lab=dummy_gate}
N 460 -50 560 -50 {lab=dummy_gate}
N 460 -70 460 -50 {lab=dummy_gate}
C {devices/lab_wire.sym} 460 -50 0 1 {name=l19 sig_type=std_logic lab=dummy_gate}
N 460 -130 460 -150 {lab=vb}
C {devices/lab_pin.sym} 460 -150 0 0 {name=l20 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 440 -100 0 0 {name=l21 sig_type=std_logic lab=vss}
N 600 -20 600 -50 {lab=vdd}
N 600 -50 600 -80 {lab=vdd}
N 600 -80 600 -260 {lab=vdd}
T {290 fF: six times the injection gate} -330 -40 0 1 0.15 0.15 {}
T {290 fF: six times the injection gate} 330 -40 0 0 0.15 0.15 {}
T {copy of the ILFD injection device} 610 -20 0 0 0.15 0.15 {}
T {gate bias of the dummy,} 475 -205 0 0 0.15 0.15 {}
T {same RC as the ILFD side} 475 -190 0 0 0.15 0.15 {}
