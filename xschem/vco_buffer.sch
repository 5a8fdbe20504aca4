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
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=inj}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=ib}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=en}
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=enb}
T {TAIL MIRROR} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M1 W=8 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=8 L=0.3: 200 uA diode"}
C {devices/lab_pin.sym} 20 120 0 0 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -20 150 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 180 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 150 0 0 {name=l4 sig_type=std_logic lab=vss}
T {W=8 L=0.3: 200 uA diode} 20 195 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=1: holds the diode gate at vss when disabled"}
C {devices/lab_pin.sym} 320 120 0 0 {name=l5 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 280 150 0 0 {name=l6 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 320 180 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 150 0 0 {name=l8 sig_type=std_logic lab=vss}
T {W=1: holds the diode gate at vss when disabled} 320 195 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=M3 W=160 L=0.3 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=160: 1:20 of the diode, 3.3 mA at a 0.36 V tail"}
C {devices/lab_pin.sym} 620 120 0 0 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 580 150 0 0 {name=l10 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 620 180 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 150 0 0 {name=l12 sig_type=std_logic lab=vss}
T {W=160: 1:20 of the diode, 3.3 mA at a 0.36 V tail} 620 195 0 0 0.15 0.15 {}
T {INPUT BIAS} 0 450 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M4 W=2 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=2 L=0.18: divider switch, opens when disabled; L=0.15 leaks 50 nA at fast"}
C {devices/lab_pin.sym} 20 570 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l14 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 630 0 0 {name=l15 sig_type=std_logic lab=bias_top}
C {devices/lab_pin.sym} 20 600 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {W=2 L=0.18: divider switch, opens when disabled; L=0.15 leaks 50 nA at fast} 20 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 600 0 0 {name=R1 W=0.35 L=32 model=res_high_po spiceprefix=X mult=1 comment="30k: divider top, vb near 1.2 V"}
C {devices/lab_pin.sym} 300 570 0 0 {name=l17 sig_type=std_logic lab=bias_top}
C {devices/lab_pin.sym} 300 630 0 0 {name=l18 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 280 600 0 0 {name=l19 sig_type=std_logic lab=vss}
T {30k: divider top, vb near 1.2 V} 320 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 600 0 0 {name=R2 W=0.35 L=65 model=res_high_po spiceprefix=X mult=1 comment="60k: divider bottom, pulls vb to vss when disabled"}
C {devices/lab_pin.sym} 600 570 0 0 {name=l20 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 600 630 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 600 0 0 {name=l22 sig_type=std_logic lab=vss}
T {60k: divider bottom, pulls vb to vss when disabled} 620 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X comment="98 fF: passes most of the tank swing to the gate"}
C {devices/lab_pin.sym} 900 570 0 0 {name=l23 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 900 630 0 0 {name=l24 sig_type=std_logic lab=gate_p}
T {98 fF: passes most of the tank swing to the gate} 920 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X comment="98 fF: passes most of the tank swing to the gate"}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l25 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l26 sig_type=std_logic lab=gate_n}
T {98 fF: passes most of the tank swing to the gate} 1220 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1500 600 0 0 {name=R3 W=0.35 L=21 model=res_high_po spiceprefix=X mult=1 comment="20k: gate bias, corner far below 4.9 GHz"}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l27 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l28 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l29 sig_type=std_logic lab=vss}
T {20k: gate bias, corner far below 4.9 GHz} 1520 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=R4 W=0.35 L=21 model=res_high_po spiceprefix=X mult=1 comment="20k: gate bias, corner far below 4.9 GHz"}
C {devices/lab_pin.sym} 0 870 0 0 {name=l30 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 0 930 0 0 {name=l31 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} -20 900 0 0 {name=l32 sig_type=std_logic lab=vss}
T {20k: gate bias, corner far below 4.9 GHz} 20 945 0 0 0.15 0.15 {}
T {DIFFERENTIAL PAIR AND LOADS} 0 1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1350 0 0 {name=M5 W=40 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=40: switches fully on the tank swing"}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l33 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} -20 1350 0 0 {name=l34 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 20 1380 0 0 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l36 sig_type=std_logic lab=vss}
T {W=40: switches fully on the tank swing} 20 1395 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1350 0 0 {name=M6 W=40 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=40: switches fully on the tank swing"}
C {devices/lab_pin.sym} 320 1320 0 0 {name=l37 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 280 1350 0 0 {name=l38 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 320 1380 0 0 {name=l39 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 1350 0 0 {name=l40 sig_type=std_logic lab=vss}
T {W=40: switches fully on the tank swing} 320 1395 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 1350 0 0 {name=R5 W=5.73 L=6.04 model=res_high_po spiceprefix=X mult=1 comment="400 ohm: 1.3 V swing at 3.3 mA"}
C {devices/lab_pin.sym} 600 1320 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 1380 0 0 {name=l42 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 580 1350 0 0 {name=l43 sig_type=std_logic lab=vss}
T {400 ohm: 1.3 V swing at 3.3 mA} 620 1395 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 1350 0 0 {name=R6 W=5.73 L=6.04 model=res_high_po spiceprefix=X mult=1 comment="400 ohm: 1.3 V swing at 3.3 mA"}
C {devices/lab_pin.sym} 900 1320 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 1380 0 0 {name=l45 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 880 1350 0 0 {name=l46 sig_type=std_logic lab=vss}
T {400 ohm: 1.3 V swing at 3.3 mA} 920 1395 0 0 0.15 0.15 {}
T {OUTPUT COUPLING AND DUMMY LOAD} 0 1650 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1800 0 0 {name=C3 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X comment="290 fF: six times the injection gate"}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l47 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l48 sig_type=std_logic lab=inj}
T {290 fF: six times the injection gate} 20 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1800 0 0 {name=C4 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X comment="290 fF: six times the injection gate"}
C {devices/lab_pin.sym} 300 1770 0 0 {name=l49 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 300 1830 0 0 {name=l50 sig_type=std_logic lab=dummy_gate}
T {290 fF: six times the injection gate} 320 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1800 0 0 {name=M7 W=45 L=0.18 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="copy of the ILFD injection device"}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l52 sig_type=std_logic lab=dummy_gate}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l54 sig_type=std_logic lab=vdd}
T {copy of the ILFD injection device} 620 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 1800 0 0 {name=R7 W=0.35 L=9.8 model=res_high_po spiceprefix=X mult=1 comment="gate bias of the dummy, same RC as the ILFD side"}
C {devices/lab_pin.sym} 900 1770 0 0 {name=l55 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 900 1830 0 0 {name=l56 sig_type=std_logic lab=dummy_gate}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l57 sig_type=std_logic lab=vss}
T {gate bias of the dummy, same RC as the ILFD side} 920 1845 0 0 0.15 0.15 {}
