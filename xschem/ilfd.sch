v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -200 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -700 -160 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -700 -120 0 0 {name=p2 lab=inj}
C {devices/iopin.sym} -700 -80 0 0 {name=p3 lab=lop}
C {devices/iopin.sym} -700 -40 0 0 {name=p4 lab=lon}
C {devices/iopin.sym} -700 0 0 0 {name=p5 lab=ib}
C {devices/iopin.sym} -700 40 0 0 {name=p6 lab=en}
C {devices/iopin.sym} -700 80 0 0 {name=p7 lab=enb}
C {devices/iopin.sym} -700 120 0 0 {name=p8 lab=b0}
C {devices/iopin.sym} -700 160 0 0 {name=p9 lab=b1}
C {devices/iopin.sym} -700 200 0 0 {name=p10 lab=b2}
C {devices/iopin.sym} -700 240 0 0 {name=p11 lab=b3}
C {devices/iopin.sym} -700 280 0 0 {name=p12 lab=vctl}
T {TAIL: MIRRORED DC DEVICE AND INJECTION DEVICE} -100 -260 0 0 0.3 0.3 {}
N -60 -120 20 -120 {lab=vdd}
N 20 -120 280 -120 {lab=vdd}
N 280 -120 540 -120 {lab=vdd}
N 540 -120 880 -120 {lab=vdd}
C {devices/lab_pin.sym} -60 -120 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=1: holds ib at vdd when disabled"}
T {W=1: holds ib at vdd when disabled} 50 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=M1 W=3 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=3 L=0.18: 100 uA diode. Tail devices at L=0.15 leak 1.5 uA off at fast"}
T {W=3 L=0.18: 100 uA diode. Tail devices at L=0.15 leak 1.5 uA off at fast} 310 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M3 W=10 L=0.18 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=10: 0.33 mA, the tail share that the injection does not modulate"}
T {W=10: 0.33 mA, the tail share that the injection does not modulate} 570 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 0 0 0 {name=M4 W=55 L=0.18 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=55 L=0.18: 67 fF of gate, 85% of the tail current, for the lock range extracted"}
T {W=55 L=0.18: 67 fF of gate, 85% of the tail current, for the lock range extracted} 910 10 0 0 0.15 0.15 {}
N 20 -30 20 -120 {lab=vdd}
N 20 0 40 0 {lab=vdd}
C {devices/lab_pin.sym} 40 0 0 0 {name=l2 sig_type=std_logic lab=vdd}
N 280 -30 280 -120 {lab=vdd}
N 280 0 300 0 {lab=vdd}
C {devices/lab_pin.sym} 300 0 0 0 {name=l3 sig_type=std_logic lab=vdd}
N 540 -30 540 -120 {lab=vdd}
N 540 0 560 0 {lab=vdd}
C {devices/lab_pin.sym} 560 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
N 880 -30 880 -120 {lab=vdd}
N 880 0 900 0 {lab=vdd}
C {devices/lab_pin.sym} 900 0 0 0 {name=l5 sig_type=std_logic lab=vdd}
N -20 0 -40 0 {lab=en}
C {devices/lab_pin.sym} -40 0 0 0 {name=l6 sig_type=std_logic lab=en}
N 20 30 20 80 {lab=ib}
N 280 30 280 80 {lab=ib}
N 240 0 200 0 {lab=ib}
N 200 0 200 80 {lab=ib}
N 500 0 460 0 {lab=ib}
N 460 0 460 80 {lab=ib}
N 20 80 200 80 {lab=ib}
N 200 80 280 80 {lab=ib}
N 280 80 460 80 {lab=ib}
N 460 80 700 80 {lab=ib}
C {devices/lab_pin.sym} 20 80 0 0 {name=l7 sig_type=std_logic lab=ib}
C {sky130_fd_pr/res_high_po.sym} 700 140 0 0 {name=R1 W=0.35 L=9.8 model=res_high_po spiceprefix=X mult=1 comment="10k: injection gate bias, 3 ns with the coupling cap"}
T {10k: injection gate bias, 3 ns with the coupling cap} 720 150 0 0 0.15 0.15 {}
N 700 80 700 110 {lab=ib}
N 680 140 660 140 {lab=vss}
C {devices/lab_pin.sym} 660 140 0 0 {name=l8 sig_type=std_logic lab=vss}
N 700 170 700 220 {lab=inj}
N 700 220 820 220 {lab=inj}
N 840 0 820 0 {lab=inj}
N 820 0 820 220 {lab=inj}
C {devices/lab_pin.sym} 820 220 0 0 {name=l9 sig_type=std_logic lab=inj}
C {devices/lab_pin.sym} 700 280 0 0 {name=l10 sig_type=std_logic lab=tail}
N 540 30 540 280 {lab=tail}
N 880 30 880 280 {lab=tail}
T {CROSS-COUPLED PAIR} -100 330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 460 0 0 {name=M5 W=100 L=0.15 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=100: -gm/2 is 1.6 times the tank loss before injection"}
T {W=100: -gm/2 is 1.6 times the tank loss before injection} -60 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 460 0 1 {name=M6 W=100 L=0.15 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="matches M5"}
T {matches M5} 990 480 0 0 0.15 0.15 {}
N 540 280 700 280 {lab=tail}
N 700 280 880 280 {lab=tail}
N 540 430 540 380 {lab=tail}
N 880 380 880 430 {lab=tail}
N 700 280 700 380 {lab=tail}
N 540 380 700 380 {lab=tail}
N 700 380 880 380 {lab=tail}
N 540 460 570 460 {lab=tail}
C {devices/lab_pin.sym} 570 460 0 0 {name=l11 sig_type=std_logic lab=tail}
N 880 460 850 460 {lab=tail}
C {devices/lab_pin.sym} 850 460 0 1 {name=l12 sig_type=std_logic lab=tail}
N 540 490 540 600 {lab=lop}
N 880 490 880 680 {lab=lon}
N 500 460 460 460 {lab=lon}
N 460 460 460 680 {lab=lon}
N 920 460 960 460 {lab=lop}
N 960 460 960 600 {lab=lop}
N 460 680 880 680 {lab=lon}
N 880 680 1100 680 {lab=lon}
N 540 600 960 600 {lab=lop}
N 960 600 1100 600 {lab=lop}
C {devices/lab_pin.sym} 1100 600 0 0 {name=l13 sig_type=std_logic lab=lop}
C {devices/lab_pin.sym} 1100 680 0 0 {name=l14 sig_type=std_logic lab=lon}
T {LO taps: coil_4n across lop and lon, centre tap at vss} 1000 560 0 0 0.15 0.15 {}
T {TANK: FIXED CAPACITANCE AND FINE-TUNE COPY} -100 750 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=C1A model=cap_mim_m3_1 W=8.88 L=8.88 MF=1 spiceprefix=X comment="8.88 a half: free-running divider on f_VCO/2 at mid tune, tt, both tanks extracted"}
T {8.88 a half: free-running divider on f_VCO/2 at mid tune, tt, both tanks extracted} 20 910 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 900 2 0 {name=C1B model=cap_mim_m3_1 W=8.88 L=8.88 MF=1 spiceprefix=X comment="C1A reversed, so each side carries one bottom plate"}
T {C1A reversed, so each side carries one bottom plate} 180 960 0 0 0.15 0.15 {}
N 160 870 160 840 {lab=lop}
C {devices/lab_pin.sym} 160 840 0 0 {name=l15b sig_type=std_logic lab=lop}
N 160 930 160 960 {lab=lon}
C {devices/lab_pin.sym} 160 960 0 0 {name=l16b sig_type=std_logic lab=lon}
N 0 870 0 840 {lab=lop}
C {devices/lab_pin.sym} 0 840 0 0 {name=l15 sig_type=std_logic lab=lop}
N 0 930 0 960 {lab=lon}
C {devices/lab_pin.sym} 0 960 0 0 {name=l16 sig_type=std_logic lab=lon}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 900 0 0 {name=M7 W=280 L=0.5 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X comment="thick oxide: the gate sees vdd + 0.5 V; W=280 matches the VCO across corners"}
T {thick oxide: the gate sees vdd + 0.5 V; W=280 matches the VCO across corners} 410 910 0 0 0.15 0.15 {}
N 340 900 310 900 {lab=lop}
C {devices/lab_pin.sym} 310 900 0 0 {name=l17 sig_type=std_logic lab=lop}
N 380 870 380 840 {lab=vdd}
C {devices/lab_pin.sym} 380 840 0 0 {name=l18 sig_type=std_logic lab=vdd}
N 380 930 380 960 {lab=vdd}
C {devices/lab_pin.sym} 380 960 0 0 {name=l19 sig_type=std_logic lab=vdd}
N 380 900 410 900 {lab=vdd}
C {devices/lab_pin.sym} 410 900 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 760 900 0 0 {name=M8 W=280 L=0.5 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X comment="matches M7"}
T {matches M7} 810 910 0 0 0.15 0.15 {}
N 740 900 710 900 {lab=lon}
C {devices/lab_pin.sym} 710 900 0 0 {name=l21 sig_type=std_logic lab=lon}
N 780 870 780 840 {lab=vdd}
C {devices/lab_pin.sym} 780 840 0 0 {name=l22 sig_type=std_logic lab=vdd}
N 780 930 780 960 {lab=vdd}
C {devices/lab_pin.sym} 780 960 0 0 {name=l23 sig_type=std_logic lab=vdd}
N 780 900 810 900 {lab=vdd}
C {devices/lab_pin.sym} 810 900 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 900 0 0 {name=C5 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X comment="31: 1.9 pF, the copy keeps 85% of the LO swing"}
T {31: 1.9 pF, the copy keeps 85% of the LO swing} 1120 910 0 0 0.15 0.15 {}
N 1100 870 1100 840 {lab=lop}
C {devices/lab_pin.sym} 1100 840 0 0 {name=l25 sig_type=std_logic lab=lop}
N 1100 930 1100 1020 {lab=cg_p}
C {sky130_fd_pr/pfet_01v8.sym} 1180 1020 0 0 {name=M50 W=190 L=0.18 nf=38 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=190 L=0.18: the VCO varactor, widened for C5 in series"}
T {W=190 L=0.18: the VCO varactor, widened for C5 in series} 1230 1030 0 0 0.15 0.15 {}
N 1100 1020 1160 1020 {lab=cg_p}
N 1200 990 1200 960 {lab=vctl}
C {devices/lab_pin.sym} 1200 960 0 0 {name=l26 sig_type=std_logic lab=vctl}
N 1200 1050 1200 1080 {lab=vctl}
C {devices/lab_pin.sym} 1200 1080 0 0 {name=l27 sig_type=std_logic lab=vctl}
N 1200 1020 1230 1020 {lab=vctl}
C {devices/lab_pin.sym} 1230 1020 0 0 {name=l28 sig_type=std_logic lab=vctl}
N 1100 1020 1100 1090 {lab=cg_p}
C {sky130_fd_pr/res_high_po.sym} 1100 1120 0 0 {name=R50 W=0.35 L=600 model=res_high_po spiceprefix=X mult=1 comment="0.6 MOhm: tau = Rb(C5 + Cv) = 1.1 us at fast"}
T {0.6 MOhm: tau = Rb(C5 + Cv) = 1.1 us at fast} 800 1130 0 0 0.15 0.15 {}
N 1100 1150 1100 1180 {lab=vdd}
C {devices/lab_pin.sym} 1100 1180 0 0 {name=l29 sig_type=std_logic lab=vdd}
N 1080 1120 1060 1120 {lab=vss}
C {devices/lab_pin.sym} 1060 1120 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 1020 0 0 {name=l31 sig_type=std_logic lab=cg_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 900 0 0 {name=C6 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X comment="matches C5"}
T {matches C5} 1820 910 0 0 0.15 0.15 {}
N 1800 870 1800 840 {lab=lon}
C {devices/lab_pin.sym} 1800 840 0 0 {name=l32 sig_type=std_logic lab=lon}
N 1800 930 1800 1020 {lab=cg_n}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1020 0 0 {name=M51 W=190 L=0.18 nf=38 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="matches M50"}
T {matches M50} 1930 1030 0 0 0.15 0.15 {}
N 1800 1020 1860 1020 {lab=cg_n}
N 1900 990 1900 960 {lab=vctl}
C {devices/lab_pin.sym} 1900 960 0 0 {name=l33 sig_type=std_logic lab=vctl}
N 1900 1050 1900 1080 {lab=vctl}
C {devices/lab_pin.sym} 1900 1080 0 0 {name=l34 sig_type=std_logic lab=vctl}
N 1900 1020 1930 1020 {lab=vctl}
C {devices/lab_pin.sym} 1930 1020 0 0 {name=l35 sig_type=std_logic lab=vctl}
N 1800 1020 1800 1090 {lab=cg_n}
C {sky130_fd_pr/res_high_po.sym} 1800 1120 0 0 {name=R51 W=0.35 L=600 model=res_high_po spiceprefix=X mult=1 comment="matches R50"}
T {matches R50} 1500 1130 0 0 0.15 0.15 {}
N 1800 1150 1800 1180 {lab=vdd}
C {devices/lab_pin.sym} 1800 1180 0 0 {name=l36 sig_type=std_logic lab=vdd}
N 1780 1120 1760 1120 {lab=vss}
C {devices/lab_pin.sym} 1760 1120 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 1020 0 0 {name=l38 sig_type=std_logic lab=cg_n}
T {BAND CAPACITORS: 1, 2, 4 AND 8 UNITS} -100 1400 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1600 0 0 {name=C10 model=cap_mim_m3_1 W=4.62 L=4.62 MF=1 spiceprefix=X comment="4.62: codes 0, 8 and 15 move the divider as far as the VCO, extracted"}
T {4.62: codes 0, 8 and 15 move the divider as far as the VCO, extracted} 20 1610 0 0 0.15 0.15 {}
N 0 1570 0 1540 {lab=lop}
C {devices/lab_pin.sym} 0 1540 0 0 {name=l39 sig_type=std_logic lab=lop}
N 0 1630 0 1660 {lab=na0}
N 0 1660 0 1690 {lab=na0}
C {sky130_fd_pr/nfet_01v8.sym} -20 1720 0 0 {name=M10 W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=10 a unit, as in the VCO bank"}
T {W=10 a unit, as in the VCO bank} 30 1730 0 0 0.15 0.15 {}
N -40 1720 -70 1720 {lab=g0}
C {devices/lab_pin.sym} -70 1720 0 0 {name=l40 sig_type=std_logic lab=g0}
N 0 1720 40 1720 {lab=vss}
C {devices/lab_pin.sym} 40 1720 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 1660 0 0 {name=l42 sig_type=std_logic lab=na0}
C {devices/lab_pin.sym} 0 1780 0 0 {name=l43 sig_type=std_logic lab=nb0}
N 0 1750 0 1780 {lab=nb0}
N 0 1780 0 1810 {lab=nb0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1840 2 0 {name=C11 model=cap_mim_m3_1 W=4.62 L=4.62 MF=1 spiceprefix=X comment="matches C10"}
T {matches C10} 20 1850 0 0 0.15 0.15 {}
N 0 1870 0 1900 {lab=lon}
C {devices/lab_pin.sym} 0 1900 0 0 {name=l44 sig_type=std_logic lab=lon}
C {sky130_fd_pr/res_high_po.sym} 160 1690 0 0 {name=R10 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1 comment="40 kOhm a plate, one pair a unit as in the VCO bank"}
T {40 kOhm a plate, one pair a unit as in the VCO bank} 180 1700 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 1750 0 0 {name=R11 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1 comment="matches R10"}
T {matches R10} 320 1760 0 0 0.15 0.15 {}
N 0 1660 160 1660 {lab=na0}
N 0 1780 300 1780 {lab=nb0}
N 160 1720 230 1720 {lab=r0}
N 230 1720 300 1720 {lab=r0}
C {devices/lab_pin.sym} 230 1720 0 0 {name=l45 sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 140 1690 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 1750 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 60 2080 0 0 {name=M11 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="L=1: off leak under 1 nA at fast"}
T {L=1: off leak under 1 nA at fast} 110 2090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 2180 0 0 {name=M12 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=1 L=0.5: static, low leak"}
T {W=1 L=0.5: static, low leak} 110 2190 0 0 0.15 0.15 {}
N 80 2050 80 2020 {lab=gate_rail}
C {devices/lab_pin.sym} 80 2020 0 0 {name=l48 sig_type=std_logic lab=gate_rail}
N 80 2080 110 2080 {lab=gate_rail}
C {devices/lab_pin.sym} 110 2080 0 0 {name=l49 sig_type=std_logic lab=gate_rail}
N 80 2210 80 2240 {lab=vss}
C {devices/lab_pin.sym} 80 2240 0 0 {name=l50 sig_type=std_logic lab=vss}
N 80 2180 110 2180 {lab=vss}
C {devices/lab_pin.sym} 110 2180 0 0 {name=l51 sig_type=std_logic lab=vss}
N 40 2080 40 2130 {lab=b0}
N 40 2130 40 2180 {lab=b0}
N 40 2130 10 2130 {lab=b0}
C {devices/lab_pin.sym} 10 2130 0 0 {name=l52 sig_type=std_logic lab=b0}
N 80 2110 80 2130 {lab=g0}
N 80 2130 80 2150 {lab=g0}
N 80 2130 140 2130 {lab=g0}
C {devices/lab_pin.sym} 140 2130 0 0 {name=l53 sig_type=std_logic lab=g0}
C {sky130_fd_pr/nfet_01v8.sym} 360 2080 0 0 {name=M13 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="follower: off plates at vdd - Vt, as in the VCO"}
T {follower: off plates at vdd - Vt, as in the VCO} 410 2090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 2180 0 0 {name=M14 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=1 L=0.5: static, low leak"}
T {W=1 L=0.5: static, low leak} 410 2190 0 0 0.15 0.15 {}
N 380 2050 380 2020 {lab=vdd}
C {devices/lab_pin.sym} 380 2020 0 0 {name=l54 sig_type=std_logic lab=vdd}
N 380 2080 410 2080 {lab=vss}
C {devices/lab_pin.sym} 410 2080 0 0 {name=l55 sig_type=std_logic lab=vss}
N 380 2210 380 2240 {lab=vss}
C {devices/lab_pin.sym} 380 2240 0 0 {name=l56 sig_type=std_logic lab=vss}
N 380 2180 410 2180 {lab=vss}
C {devices/lab_pin.sym} 410 2180 0 0 {name=l57 sig_type=std_logic lab=vss}
N 340 2080 310 2080 {lab=b0}
C {devices/lab_pin.sym} 310 2080 0 0 {name=l58 sig_type=std_logic lab=b0}
N 340 2180 310 2180 {lab=g0}
C {devices/lab_pin.sym} 310 2180 0 0 {name=l59 sig_type=std_logic lab=g0}
N 380 2110 380 2130 {lab=r0}
N 380 2130 380 2150 {lab=r0}
N 380 2130 440 2130 {lab=r0}
C {devices/lab_pin.sym} 440 2130 0 0 {name=l60 sig_type=std_logic lab=r0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1600 0 0 {name=C20[1:0] model=cap_mim_m3_1 W=4.62 L=4.62 MF=1 spiceprefix=X comment="one unit each, as C10"}
T {one unit each, as C10} 720 1610 0 0 0.15 0.15 {}
N 700 1570 700 1540 {lab=lop}
C {devices/lab_pin.sym} 700 1540 0 0 {name=l61 sig_type=std_logic lab=lop}
N 700 1630 700 1660 {lab=na1[1:0]}
N 700 1660 700 1690 {lab=na1[1:0]}
C {sky130_fd_pr/nfet_01v8.sym} 680 1720 0 0 {name=M20[1:0] W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="one unit each, as M10"}
T {one unit each, as M10} 730 1730 0 0 0.15 0.15 {}
N 660 1720 630 1720 {lab=g1}
C {devices/lab_pin.sym} 630 1720 0 0 {name=l62 sig_type=std_logic lab=g1}
N 700 1720 740 1720 {lab=vss}
C {devices/lab_pin.sym} 740 1720 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 1660 0 0 {name=l64 sig_type=std_logic lab=na1[1:0]}
C {devices/lab_pin.sym} 700 1780 0 0 {name=l65 sig_type=std_logic lab=nb1[1:0]}
N 700 1750 700 1780 {lab=nb1[1:0]}
N 700 1780 700 1810 {lab=nb1[1:0]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1840 2 0 {name=C21[1:0] model=cap_mim_m3_1 W=4.62 L=4.62 MF=1 spiceprefix=X comment="matches C20"}
T {matches C20} 720 1850 0 0 0.15 0.15 {}
N 700 1870 700 1900 {lab=lon}
C {devices/lab_pin.sym} 700 1900 0 0 {name=l66 sig_type=std_logic lab=lon}
C {sky130_fd_pr/res_high_po.sym} 860 1690 0 0 {name=R20[1:0] W=0.35 L=40 model=res_high_po spiceprefix=X mult=1 comment="as R10"}
T {as R10} 880 1700 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1750 0 0 {name=R21[1:0] W=0.35 L=40 model=res_high_po spiceprefix=X mult=1 comment="matches R20"}
T {matches R20} 1020 1760 0 0 0.15 0.15 {}
N 700 1660 860 1660 {lab=na1[1:0]}
N 700 1780 1000 1780 {lab=nb1[1:0]}
N 860 1720 930 1720 {lab=r1}
N 930 1720 1000 1720 {lab=r1}
C {devices/lab_pin.sym} 930 1720 0 0 {name=l67 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 840 1690 0 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 1750 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 760 2080 0 0 {name=M21 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="as M11"}
T {as M11} 810 2090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 2180 0 0 {name=M22 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="as M12"}
T {as M12} 810 2190 0 0 0.15 0.15 {}
N 780 2050 780 2020 {lab=gate_rail}
C {devices/lab_pin.sym} 780 2020 0 0 {name=l70 sig_type=std_logic lab=gate_rail}
N 780 2080 810 2080 {lab=gate_rail}
C {devices/lab_pin.sym} 810 2080 0 0 {name=l71 sig_type=std_logic lab=gate_rail}
N 780 2210 780 2240 {lab=vss}
C {devices/lab_pin.sym} 780 2240 0 0 {name=l72 sig_type=std_logic lab=vss}
N 780 2180 810 2180 {lab=vss}
C {devices/lab_pin.sym} 810 2180 0 0 {name=l73 sig_type=std_logic lab=vss}
N 740 2080 740 2130 {lab=b1}
N 740 2130 740 2180 {lab=b1}
N 740 2130 710 2130 {lab=b1}
C {devices/lab_pin.sym} 710 2130 0 0 {name=l74 sig_type=std_logic lab=b1}
N 780 2110 780 2130 {lab=g1}
N 780 2130 780 2150 {lab=g1}
N 780 2130 840 2130 {lab=g1}
C {devices/lab_pin.sym} 840 2130 0 0 {name=l75 sig_type=std_logic lab=g1}
C {sky130_fd_pr/nfet_01v8.sym} 1060 2080 0 0 {name=M23 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="as M13"}
T {as M13} 1110 2090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 2180 0 0 {name=M24 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="as M14"}
T {as M14} 1110 2190 0 0 0.15 0.15 {}
N 1080 2050 1080 2020 {lab=vdd}
C {devices/lab_pin.sym} 1080 2020 0 0 {name=l76 sig_type=std_logic lab=vdd}
N 1080 2080 1110 2080 {lab=vss}
C {devices/lab_pin.sym} 1110 2080 0 0 {name=l77 sig_type=std_logic lab=vss}
N 1080 2210 1080 2240 {lab=vss}
C {devices/lab_pin.sym} 1080 2240 0 0 {name=l78 sig_type=std_logic lab=vss}
N 1080 2180 1110 2180 {lab=vss}
C {devices/lab_pin.sym} 1110 2180 0 0 {name=l79 sig_type=std_logic lab=vss}
N 1040 2080 1010 2080 {lab=b1}
C {devices/lab_pin.sym} 1010 2080 0 0 {name=l80 sig_type=std_logic lab=b1}
N 1040 2180 1010 2180 {lab=g1}
C {devices/lab_pin.sym} 1010 2180 0 0 {name=l81 sig_type=std_logic lab=g1}
N 1080 2110 1080 2130 {lab=r1}
N 1080 2130 1080 2150 {lab=r1}
N 1080 2130 1140 2130 {lab=r1}
C {devices/lab_pin.sym} 1140 2130 0 0 {name=l82 sig_type=std_logic lab=r1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1600 0 0 {name=C30[3:0] model=cap_mim_m3_1 W=4.62 L=4.62 MF=1 spiceprefix=X comment="one unit each, as C10"}
T {one unit each, as C10} 1420 1610 0 0 0.15 0.15 {}
N 1400 1570 1400 1540 {lab=lop}
C {devices/lab_pin.sym} 1400 1540 0 0 {name=l83 sig_type=std_logic lab=lop}
N 1400 1630 1400 1660 {lab=na2[3:0]}
N 1400 1660 1400 1690 {lab=na2[3:0]}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1720 0 0 {name=M30[3:0] W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="one unit each, as M10"}
T {one unit each, as M10} 1430 1730 0 0 0.15 0.15 {}
N 1360 1720 1330 1720 {lab=g2}
C {devices/lab_pin.sym} 1330 1720 0 0 {name=l84 sig_type=std_logic lab=g2}
N 1400 1720 1440 1720 {lab=vss}
C {devices/lab_pin.sym} 1440 1720 0 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 1660 0 0 {name=l86 sig_type=std_logic lab=na2[3:0]}
C {devices/lab_pin.sym} 1400 1780 0 0 {name=l87 sig_type=std_logic lab=nb2[3:0]}
N 1400 1750 1400 1780 {lab=nb2[3:0]}
N 1400 1780 1400 1810 {lab=nb2[3:0]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1840 2 0 {name=C31[3:0] model=cap_mim_m3_1 W=4.62 L=4.62 MF=1 spiceprefix=X comment="matches C30"}
T {matches C30} 1420 1850 0 0 0.15 0.15 {}
N 1400 1870 1400 1900 {lab=lon}
C {devices/lab_pin.sym} 1400 1900 0 0 {name=l88 sig_type=std_logic lab=lon}
C {sky130_fd_pr/res_high_po.sym} 1560 1690 0 0 {name=R30[3:0] W=0.35 L=40 model=res_high_po spiceprefix=X mult=1 comment="as R10"}
T {as R10} 1580 1700 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1700 1750 0 0 {name=R31[3:0] W=0.35 L=40 model=res_high_po spiceprefix=X mult=1 comment="matches R30"}
T {matches R30} 1720 1760 0 0 0.15 0.15 {}
N 1400 1660 1560 1660 {lab=na2[3:0]}
N 1400 1780 1700 1780 {lab=nb2[3:0]}
N 1560 1720 1630 1720 {lab=r2}
N 1630 1720 1700 1720 {lab=r2}
C {devices/lab_pin.sym} 1630 1720 0 0 {name=l89 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 1540 1690 0 0 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 1750 0 0 {name=l91 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 2080 0 0 {name=M31 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="as M11"}
T {as M11} 1510 2090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2180 0 0 {name=M32 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="as M12"}
T {as M12} 1510 2190 0 0 0.15 0.15 {}
N 1480 2050 1480 2020 {lab=gate_rail}
C {devices/lab_pin.sym} 1480 2020 0 0 {name=l92 sig_type=std_logic lab=gate_rail}
N 1480 2080 1510 2080 {lab=gate_rail}
C {devices/lab_pin.sym} 1510 2080 0 0 {name=l93 sig_type=std_logic lab=gate_rail}
N 1480 2210 1480 2240 {lab=vss}
C {devices/lab_pin.sym} 1480 2240 0 0 {name=l94 sig_type=std_logic lab=vss}
N 1480 2180 1510 2180 {lab=vss}
C {devices/lab_pin.sym} 1510 2180 0 0 {name=l95 sig_type=std_logic lab=vss}
N 1440 2080 1440 2130 {lab=b2}
N 1440 2130 1440 2180 {lab=b2}
N 1440 2130 1410 2130 {lab=b2}
C {devices/lab_pin.sym} 1410 2130 0 0 {name=l96 sig_type=std_logic lab=b2}
N 1480 2110 1480 2130 {lab=g2}
N 1480 2130 1480 2150 {lab=g2}
N 1480 2130 1540 2130 {lab=g2}
C {devices/lab_pin.sym} 1540 2130 0 0 {name=l97 sig_type=std_logic lab=g2}
C {sky130_fd_pr/nfet_01v8.sym} 1760 2080 0 0 {name=M33 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="as M13"}
T {as M13} 1810 2090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 2180 0 0 {name=M34 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="as M14"}
T {as M14} 1810 2190 0 0 0.15 0.15 {}
N 1780 2050 1780 2020 {lab=vdd}
C {devices/lab_pin.sym} 1780 2020 0 0 {name=l98 sig_type=std_logic lab=vdd}
N 1780 2080 1810 2080 {lab=vss}
C {devices/lab_pin.sym} 1810 2080 0 0 {name=l99 sig_type=std_logic lab=vss}
N 1780 2210 1780 2240 {lab=vss}
C {devices/lab_pin.sym} 1780 2240 0 0 {name=l100 sig_type=std_logic lab=vss}
N 1780 2180 1810 2180 {lab=vss}
C {devices/lab_pin.sym} 1810 2180 0 0 {name=l101 sig_type=std_logic lab=vss}
N 1740 2080 1710 2080 {lab=b2}
C {devices/lab_pin.sym} 1710 2080 0 0 {name=l102 sig_type=std_logic lab=b2}
N 1740 2180 1710 2180 {lab=g2}
C {devices/lab_pin.sym} 1710 2180 0 0 {name=l103 sig_type=std_logic lab=g2}
N 1780 2110 1780 2130 {lab=r2}
N 1780 2130 1780 2150 {lab=r2}
N 1780 2130 1840 2130 {lab=r2}
C {devices/lab_pin.sym} 1840 2130 0 0 {name=l104 sig_type=std_logic lab=r2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1600 0 0 {name=C40[7:0] model=cap_mim_m3_1 W=4.62 L=4.62 MF=1 spiceprefix=X comment="one unit each, as C10"}
T {one unit each, as C10} 2120 1610 0 0 0.15 0.15 {}
N 2100 1570 2100 1540 {lab=lop}
C {devices/lab_pin.sym} 2100 1540 0 0 {name=l105 sig_type=std_logic lab=lop}
N 2100 1630 2100 1660 {lab=na3[7:0]}
N 2100 1660 2100 1690 {lab=na3[7:0]}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1720 0 0 {name=M40[7:0] W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="one unit each, as M10"}
T {one unit each, as M10} 2130 1730 0 0 0.15 0.15 {}
N 2060 1720 2030 1720 {lab=g3}
C {devices/lab_pin.sym} 2030 1720 0 0 {name=l106 sig_type=std_logic lab=g3}
N 2100 1720 2140 1720 {lab=vss}
C {devices/lab_pin.sym} 2140 1720 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2100 1660 0 0 {name=l108 sig_type=std_logic lab=na3[7:0]}
C {devices/lab_pin.sym} 2100 1780 0 0 {name=l109 sig_type=std_logic lab=nb3[7:0]}
N 2100 1750 2100 1780 {lab=nb3[7:0]}
N 2100 1780 2100 1810 {lab=nb3[7:0]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1840 2 0 {name=C41[7:0] model=cap_mim_m3_1 W=4.62 L=4.62 MF=1 spiceprefix=X comment="matches C40"}
T {matches C40} 2120 1850 0 0 0.15 0.15 {}
N 2100 1870 2100 1900 {lab=lon}
C {devices/lab_pin.sym} 2100 1900 0 0 {name=l110 sig_type=std_logic lab=lon}
C {sky130_fd_pr/res_high_po.sym} 2260 1690 0 0 {name=R40[7:0] W=0.35 L=40 model=res_high_po spiceprefix=X mult=1 comment="as R10"}
T {as R10} 2280 1700 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2400 1750 0 0 {name=R41[7:0] W=0.35 L=40 model=res_high_po spiceprefix=X mult=1 comment="matches R40"}
T {matches R40} 2420 1760 0 0 0.15 0.15 {}
N 2100 1660 2260 1660 {lab=na3[7:0]}
N 2100 1780 2400 1780 {lab=nb3[7:0]}
N 2260 1720 2330 1720 {lab=r3}
N 2330 1720 2400 1720 {lab=r3}
C {devices/lab_pin.sym} 2330 1720 0 0 {name=l111 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 2240 1690 0 0 {name=l112 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 1750 0 0 {name=l113 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2160 2080 0 0 {name=M41 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="as M11"}
T {as M11} 2210 2090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 2180 0 0 {name=M42 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="as M12"}
T {as M12} 2210 2190 0 0 0.15 0.15 {}
N 2180 2050 2180 2020 {lab=gate_rail}
C {devices/lab_pin.sym} 2180 2020 0 0 {name=l114 sig_type=std_logic lab=gate_rail}
N 2180 2080 2210 2080 {lab=gate_rail}
C {devices/lab_pin.sym} 2210 2080 0 0 {name=l115 sig_type=std_logic lab=gate_rail}
N 2180 2210 2180 2240 {lab=vss}
C {devices/lab_pin.sym} 2180 2240 0 0 {name=l116 sig_type=std_logic lab=vss}
N 2180 2180 2210 2180 {lab=vss}
C {devices/lab_pin.sym} 2210 2180 0 0 {name=l117 sig_type=std_logic lab=vss}
N 2140 2080 2140 2130 {lab=b3}
N 2140 2130 2140 2180 {lab=b3}
N 2140 2130 2110 2130 {lab=b3}
C {devices/lab_pin.sym} 2110 2130 0 0 {name=l118 sig_type=std_logic lab=b3}
N 2180 2110 2180 2130 {lab=g3}
N 2180 2130 2180 2150 {lab=g3}
N 2180 2130 2240 2130 {lab=g3}
C {devices/lab_pin.sym} 2240 2130 0 0 {name=l119 sig_type=std_logic lab=g3}
C {sky130_fd_pr/nfet_01v8.sym} 2460 2080 0 0 {name=M43 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="as M13"}
T {as M13} 2510 2090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2460 2180 0 0 {name=M44 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="as M14"}
T {as M14} 2510 2190 0 0 0.15 0.15 {}
N 2480 2050 2480 2020 {lab=vdd}
C {devices/lab_pin.sym} 2480 2020 0 0 {name=l120 sig_type=std_logic lab=vdd}
N 2480 2080 2510 2080 {lab=vss}
C {devices/lab_pin.sym} 2510 2080 0 0 {name=l121 sig_type=std_logic lab=vss}
N 2480 2210 2480 2240 {lab=vss}
C {devices/lab_pin.sym} 2480 2240 0 0 {name=l122 sig_type=std_logic lab=vss}
N 2480 2180 2510 2180 {lab=vss}
C {devices/lab_pin.sym} 2510 2180 0 0 {name=l123 sig_type=std_logic lab=vss}
N 2440 2080 2410 2080 {lab=b3}
C {devices/lab_pin.sym} 2410 2080 0 0 {name=l124 sig_type=std_logic lab=b3}
N 2440 2180 2410 2180 {lab=g3}
C {devices/lab_pin.sym} 2410 2180 0 0 {name=l125 sig_type=std_logic lab=g3}
N 2480 2110 2480 2130 {lab=r3}
N 2480 2130 2480 2150 {lab=r3}
N 2480 2130 2540 2130 {lab=r3}
C {devices/lab_pin.sym} 2540 2130 0 0 {name=l126 sig_type=std_logic lab=r3}
T {GATE RAIL} 2800 1960 0 0 0.3 0.3 {}
T {The on gates sit at gate_rail, 0.87 of vdd while enabled, as in the VCO bank: the on plates dip below vss with the LO's common-mode ripple.} 2800 1990 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2860 2080 0 0 {name=R2 W=0.35 L=12 model=res_high_po spiceprefix=X mult=3 comment="3 in parallel, 3.8 kOhm, as R1 of the VCO bank"}
T {3 in parallel, 3.8 kOhm, as R1 of the VCO bank} 2880 2060 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2860 2200 0 0 {name=R3 W=0.35 L=24 model=res_high_po spiceprefix=X mult=1 comment="23 kOhm: rail at 0.87 of vdd, as R2 of the VCO bank"}
T {23 kOhm: rail at 0.87 of vdd, as R2 of the VCO bank} 2880 2180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2840 2300 0 0 {name=M9 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=1 L=0.5: opens the divider when disabled"}
T {W=1 L=0.5: opens the divider when disabled} 2890 2310 0 0 0.15 0.15 {}
N 2860 2050 2860 2020 {lab=vdd}
C {devices/lab_pin.sym} 2860 2020 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2840 2080 0 0 {name=l128 sig_type=std_logic lab=vss}
N 2860 2110 2860 2140 {lab=gate_rail}
N 2860 2140 2860 2170 {lab=gate_rail}
N 2860 2140 2800 2140 {lab=gate_rail}
C {devices/lab_pin.sym} 2800 2140 0 0 {name=l129 sig_type=std_logic lab=gate_rail}
C {devices/lab_pin.sym} 2840 2200 0 0 {name=l130 sig_type=std_logic lab=vss}
N 2860 2230 2860 2270 {lab=net1}
N 2820 2300 2790 2300 {lab=en}
C {devices/lab_pin.sym} 2790 2300 0 0 {name=l131 sig_type=std_logic lab=en}
N 2860 2330 2860 2360 {lab=vss}
C {devices/lab_pin.sym} 2860 2360 0 0 {name=l132 sig_type=std_logic lab=vss}
N 2860 2300 2890 2300 {lab=vss}
C {devices/lab_pin.sym} 2890 2300 0 0 {name=l133 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3540 2080 0 0 {name=M60 W=5 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=L=5: 0.2 pF on gate_rail, as M9 of the VCO bank"}
T {W=L=5: 0.2 pF on gate_rail, as M9 of the VCO bank} 3590 2090 0 0 0.15 0.15 {}
N 3520 2080 3490 2080 {lab=gate_rail}
C {devices/lab_pin.sym} 3490 2080 0 0 {name=l134 sig_type=std_logic lab=gate_rail}
N 3560 2050 3560 2020 {lab=vss}
C {devices/lab_pin.sym} 3560 2020 0 0 {name=l135 sig_type=std_logic lab=vss}
N 3560 2110 3560 2140 {lab=vss}
C {devices/lab_pin.sym} 3560 2140 0 0 {name=l136 sig_type=std_logic lab=vss}
N 3560 2080 3590 2080 {lab=vss}
C {devices/lab_pin.sym} 3590 2080 0 0 {name=l137 sig_type=std_logic lab=vss}
