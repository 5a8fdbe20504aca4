v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1100 -300 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -1100 -260 0 0 {name=p_vss lab=vss}
C {devices/iopin.sym} -1100 -220 0 0 {name=p_outp lab=outp}
C {devices/iopin.sym} -1100 -180 0 0 {name=p_outn lab=outn}
C {devices/ipin.sym} -1100 -140 0 0 {name=p_ib lab=ib}
C {devices/ipin.sym} -1100 -100 0 0 {name=p_en lab=en}
C {devices/ipin.sym} -1100 -60 0 0 {name=p_enb lab=enb}
C {devices/ipin.sym} -1100 -20 0 0 {name=p_b0 lab=b0}
C {devices/ipin.sym} -1100 20 0 0 {name=p_b1 lab=b1}
C {devices/ipin.sym} -1100 60 0 0 {name=p_b2 lab=b2}
C {devices/ipin.sym} -1100 100 0 0 {name=p_b3 lab=b3}
T {CROSS-COUPLED PAIR OVER ITS TAIL} -760 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=M1 W=60 L=0.15 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=60: gm Rp = 3.8 at code 0, slow"}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 1 {name=M2 W=60 L=0.15 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=60: matches M1"}
T {M1, M2: W=60 nf=12,} -560 -10 0 0 0.15 0.15 {}
T {gm Rp = 3.8 at code 0, slow} -560 10 0 0 0.15 0.15 {}
N -80 -30 -80 -70 {}
N -80 -70 -80 -200 {}
N -80 -200 -80 -400 {}
N -80 -400 -80 -520 {}
N -80 -520 -80 -600 {}
N 80 -30 80 -50 {}
N 80 -50 80 -200 {}
N 80 -200 80 -340 {}
N 80 -340 80 -520 {}
N 80 -520 80 -600 {}
C {devices/lab_pin.sym} -80 -600 0 0 {name=l1 lab=outp}
C {devices/lab_pin.sym} 80 -600 0 1 {name=l2 lab=outn}
N -120 0 -140 0 {}
N -140 0 -140 -50 {}
N -140 -50 80 -50 {}
N 120 0 140 0 {}
N 140 0 140 -70 {}
N 140 -70 -80 -70 {}
C {devices/lab_pin.sym} -80 0 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 80 0 0 1 {name=l4 lab=vss}
N -80 30 -80 60 {}
N -80 60 0 60 {}
N 80 30 80 60 {}
N 80 60 0 60 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 160 0 0 {name=M4 W=100 L=0.5 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="20 fingers of M3: 4 mA"}
N 0 130 0 60 {}
C {devices/lab_pin.sym} 0 60 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 0 190 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 0 160 0 1 {name=l7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 160 0 1 {name=M3 W=5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=5 L=0.5: 200 uA at Vdsat 0.3 V"}
N -180 160 -120 160 {}
N -120 160 -40 160 {}
N -220 130 -220 100 {}
N -220 100 -120 100 {}
N -120 100 -120 160 {}
C {devices/lab_pin.sym} -220 190 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} -220 160 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 160 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="minimum: holds the mirror gate at vss when off"}
N -380 130 -380 100 {}
N -380 100 -220 100 {}
C {devices/lab_pin.sym} -220 100 0 1 {name=l10 lab=ib}
C {devices/lab_pin.sym} -420 160 0 0 {name=l11 lab=enb}
C {devices/lab_pin.sym} -380 190 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} -380 160 0 1 {name=l13 lab=vss}
T {M4: 20 fingers of M3,} 60 150 0 0 0.15 0.15 {}
T {L=0.5, 4 mA from 200 uA} 60 170 0 0 0.15 0.15 {}
T {M3: W=5 L=0.5,} -300 230 0 0 0.15 0.15 {}
T {Vdsat 0.3 V at 200 uA} -300 250 0 0 0.15 0.15 {}
T {M5: minimum, mirror} -600 230 0 0 0.15 0.15 {}
T {gate to vss when off} -600 250 0 0 0.15 0.15 {}
T {FIXED TANK CAPACITANCE} -760 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -370 0 0 {name=C1A W=9.75 L=9.75 MF=1 model=cap_mim_m3_1 spiceprefix=X comment="sets the code 15 high end at slow"}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -250 0 0 {name=C1B W=9.75 L=9.75 MF=1 model=cap_mim_m3_1 spiceprefix=X comment="C1A mirrored: one bottom plate on each side"}
C {devices/lab_pin.sym} 0 -280 0 1 {name=l16 lab=outn}
C {devices/lab_pin.sym} 0 -220 0 1 {name=l17 lab=outp}
N 0 -400 -80 -400 {}
N 0 -340 80 -340 {}
T {C1A, C1B: W=L=9.75, code 15 high} 120 -400 0 0 0.15 0.15 {}
T {end at slow. Mirrored halves, so each} 120 -380 0 0 0.15 0.15 {}
T {side carries one bottom plate} 120 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 -520 0 1 {name=M6 W=240 L=0.5 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X comment="thick oxide: the tank peaks at 2.4 V at fast"}
N -180 -520 -80 -520 {}
N -220 -550 -220 -520 {}
N -220 -520 -220 -490 {}
C {devices/lab_pin.sym} -220 -490 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -520 0 0 {name=M7 W=240 L=0.5 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X comment="matches M6"}
N 180 -520 80 -520 {}
N 220 -550 220 -520 {}
N 220 -520 220 -490 {}
C {devices/lab_pin.sym} 220 -490 0 1 {name=l15 lab=vss}
T {M6, M7: W=240 L=0.5 nf=24, 5 V oxide,} -760 -600 0 0 0.15 0.15 {}
T {because the tank peaks near 2.4 V.} -760 -580 0 0 0.15 0.15 {}
T {MOS share keeps the corner shift small} -760 -560 0 0 0.15 0.15 {}
T {BAND BANK, ONE INSTANCE ARRAY OF UNITS PER BIT} 760 90 0 0 0.3 0.3 {}
T {An off unit has its plates pulled to vdd - Vt through its resistors, so its switch is held off,} 760 120 0 0 0.15 0.15 {}
T {no junction forward-biases and the plate peaks stay under 1.98 V at the fast corner.} 760 135 0 0 0.15 0.15 {}
T {Each unit has its own plates, switch and plate resistors, so no plate net leaves its unit in the layout.} 760 150 0 0 0.15 0.15 {}
T {BANK DRIVERS} 760 750 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=C10 W=4.6 L=4.6 MF=1 model=cap_mim_m3_1 spiceprefix=X comment="W=L=4.6: one LSB of the band"}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 200 0 0 {name=C11 W=4.6 L=4.6 MF=1 model=cap_mim_m3_1 spiceprefix=X comment="matches C10"}
C {devices/lab_pin.sym} 800 170 0 0 {name=l18 lab=outp}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l19 lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 880 290 0 0 {name=M10 W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=10 a unit: unit Q about 40 when on"}
C {sky130_fd_pr/res_high_po.sym} 740 290 2 0 {name=R10 W=0.35 L=36 model=res_high_po spiceprefix=X mult=1 comment="36 kOhm a plate: 15 units cost about 5% of tank loss"}
C {sky130_fd_pr/res_high_po.sym} 1060 350 2 0 {name=R11 W=0.35 L=36 model=res_high_po spiceprefix=X mult=1 comment="matches R10"}
N 800 230 800 260 {}
N 800 260 900 260 {}
C {devices/lab_pin.sym} 800 260 0 1 {name=lpa0 lab=na0}
C {devices/lab_pin.sym} 1000 320 0 0 {name=lpb0 lab=nb0}
N 740 260 800 260 {}
N 1000 230 1000 320 {}
N 900 320 1000 320 {}
N 1000 320 1060 320 {}
N 740 320 740 420 {}
N 740 420 1060 420 {}
N 1060 420 1060 380 {}
C {devices/lab_pin.sym} 860 290 0 0 {name=l20 lab=g0}
C {devices/lab_pin.sym} 900 290 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 760 290 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1080 350 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 740 420 0 0 {name=l24 lab=r0}
T {C10, C11: one unit, W=L=4.6} 760 450 0 0 0.15 0.15 {}
T {M10: W=10 nf=2, unit Q 40} 760 470 0 0 0.15 0.15 {}
T {R10, R11: 36 kOhm, one pair a unit} 760 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 860 0 0 {name=M11 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="L=1: L=0.15 leaks 0.1 uA off at fast, 85 C"}
C {sky130_fd_pr/nfet_01v8.sym} 820 960 0 0 {name=M12 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=1 L=0.5: static, low leakage"}
C {sky130_fd_pr/nfet_01v8.sym} 1020 860 0 0 {name=M13 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="nfet pull-up: off plates rest at vdd - Vt, 1.93 V peak at fast"}
C {sky130_fd_pr/nfet_01v8.sym} 1020 960 0 0 {name=M14 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=1 L=0.5: static, low leakage"}
N 800 860 800 910 {}
N 800 910 800 960 {}
N 760 910 800 910 {}
C {devices/lab_pin.sym} 760 910 0 0 {name=l25 lab=b0}
N 840 890 840 910 {}
N 840 910 840 930 {}
N 840 910 920 910 {}
N 920 910 960 910 {}
N 960 910 960 960 {}
N 960 960 1000 960 {}
C {devices/lab_pin.sym} 920 910 0 1 {name=l26 lab=g0}
C {devices/lab_pin.sym} 1000 860 0 0 {name=l27 lab=b0}
N 1040 890 1040 910 {}
N 1040 910 1040 930 {}
N 1040 910 1120 910 {}
C {devices/lab_pin.sym} 1120 910 0 1 {name=l28 lab=r0}
C {devices/lab_pin.sym} 840 830 0 1 {name=l29 lab=gate_rail}
C {devices/lab_pin.sym} 840 860 0 1 {name=l30 lab=gate_rail}
C {devices/lab_pin.sym} 1040 830 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1040 860 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 840 990 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 840 960 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1040 990 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1040 960 0 1 {name=l36 lab=vss}
T {M11: pfet W=1 L=1, low leakage, on gate_rail} 760 1010 0 0 0.15 0.15 {}
T {M12, M14: nfet W=1 L=0.5, static} 760 1030 0 0 0.15 0.15 {}
T {M13: nfet pull-up W=1 L=0.5, plates at vdd - Vt} 760 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 200 0 0 {name=C20[1:0] W=4.6 L=4.6 MF=1 model=cap_mim_m3_1 spiceprefix=X comment="one unit each, as C10"}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 200 0 0 {name=C21[1:0] W=4.6 L=4.6 MF=1 model=cap_mim_m3_1 spiceprefix=X comment="matches C20"}
C {devices/lab_pin.sym} 1300 170 0 0 {name=l37 lab=outp}
C {devices/lab_pin.sym} 1500 170 0 1 {name=l38 lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 1380 290 0 0 {name=M20[1:0] W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="one unit each, as M10"}
C {sky130_fd_pr/res_high_po.sym} 1240 290 2 0 {name=R20[1:0] W=0.35 L=36 model=res_high_po spiceprefix=X mult=1 comment="36 kOhm a plate: 15 units cost about 5% of tank loss"}
C {sky130_fd_pr/res_high_po.sym} 1560 350 2 0 {name=R21[1:0] W=0.35 L=36 model=res_high_po spiceprefix=X mult=1 comment="matches R20"}
N 1300 230 1300 260 {}
N 1300 260 1400 260 {}
C {devices/lab_pin.sym} 1300 260 0 1 {name=lpa1 lab=na1[1:0]}
C {devices/lab_pin.sym} 1500 320 0 0 {name=lpb1 lab=nb1[1:0]}
N 1240 260 1300 260 {}
N 1500 230 1500 320 {}
N 1400 320 1500 320 {}
N 1500 320 1560 320 {}
N 1240 320 1240 420 {}
N 1240 420 1560 420 {}
N 1560 420 1560 380 {}
C {devices/lab_pin.sym} 1360 290 0 0 {name=l39 lab=g1}
C {devices/lab_pin.sym} 1400 290 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 1260 290 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1580 350 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1240 420 0 0 {name=l43 lab=r1}
T {C20, C21: 2 units, W=L=4.6 each} 1260 450 0 0 0.15 0.15 {}
T {M20: 2 switches, W=10 nf=2 each} 1260 470 0 0 0.15 0.15 {}
T {R20, R21: 36 kOhm, one pair a unit} 1260 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 860 0 0 {name=M21 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="L=1: L=0.15 leaks 0.1 uA off at fast, 85 C"}
C {sky130_fd_pr/nfet_01v8.sym} 1320 960 0 0 {name=M22 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=1 L=0.5: static, low leakage"}
C {sky130_fd_pr/nfet_01v8.sym} 1520 860 0 0 {name=M23 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="nfet pull-up: off plates rest at vdd - Vt, 1.93 V peak at fast"}
C {sky130_fd_pr/nfet_01v8.sym} 1520 960 0 0 {name=M24 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=1 L=0.5: static, low leakage"}
N 1300 860 1300 910 {}
N 1300 910 1300 960 {}
N 1260 910 1300 910 {}
C {devices/lab_pin.sym} 1260 910 0 0 {name=l44 lab=b1}
N 1340 890 1340 910 {}
N 1340 910 1340 930 {}
N 1340 910 1420 910 {}
N 1420 910 1460 910 {}
N 1460 910 1460 960 {}
N 1460 960 1500 960 {}
C {devices/lab_pin.sym} 1420 910 0 1 {name=l45 lab=g1}
C {devices/lab_pin.sym} 1500 860 0 0 {name=l46 lab=b1}
N 1540 890 1540 910 {}
N 1540 910 1540 930 {}
N 1540 910 1620 910 {}
C {devices/lab_pin.sym} 1620 910 0 1 {name=l47 lab=r1}
C {devices/lab_pin.sym} 1340 830 0 1 {name=l48 lab=gate_rail}
C {devices/lab_pin.sym} 1340 860 0 1 {name=l49 lab=gate_rail}
C {devices/lab_pin.sym} 1540 830 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1540 860 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1340 990 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 1340 960 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1540 990 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1540 960 0 1 {name=l55 lab=vss}
T {M21: pfet W=1 L=1, low leakage, on gate_rail} 1260 1010 0 0 0.15 0.15 {}
T {M22, M24: nfet W=1 L=0.5, static} 1260 1030 0 0 0.15 0.15 {}
T {M23: nfet pull-up W=1 L=0.5, plates at vdd - Vt} 1260 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 200 0 0 {name=C30[3:0] W=4.6 L=4.6 MF=1 model=cap_mim_m3_1 spiceprefix=X comment="one unit each, as C10"}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 200 0 0 {name=C31[3:0] W=4.6 L=4.6 MF=1 model=cap_mim_m3_1 spiceprefix=X comment="matches C30"}
C {devices/lab_pin.sym} 1800 170 0 0 {name=l56 lab=outp}
C {devices/lab_pin.sym} 2000 170 0 1 {name=l57 lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 1880 290 0 0 {name=M30[3:0] W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="one unit each, as M10"}
C {sky130_fd_pr/res_high_po.sym} 1740 290 2 0 {name=R30[3:0] W=0.35 L=36 model=res_high_po spiceprefix=X mult=1 comment="36 kOhm a plate: 15 units cost about 5% of tank loss"}
C {sky130_fd_pr/res_high_po.sym} 2060 350 2 0 {name=R31[3:0] W=0.35 L=36 model=res_high_po spiceprefix=X mult=1 comment="matches R30"}
N 1800 230 1800 260 {}
N 1800 260 1900 260 {}
C {devices/lab_pin.sym} 1800 260 0 1 {name=lpa2 lab=na2[3:0]}
C {devices/lab_pin.sym} 2000 320 0 0 {name=lpb2 lab=nb2[3:0]}
N 1740 260 1800 260 {}
N 2000 230 2000 320 {}
N 1900 320 2000 320 {}
N 2000 320 2060 320 {}
N 1740 320 1740 420 {}
N 1740 420 2060 420 {}
N 2060 420 2060 380 {}
C {devices/lab_pin.sym} 1860 290 0 0 {name=l58 lab=g2}
C {devices/lab_pin.sym} 1900 290 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1760 290 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} 2080 350 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1740 420 0 0 {name=l62 lab=r2}
T {C30, C31: 4 units, W=L=4.6 each} 1760 450 0 0 0.15 0.15 {}
T {M30: 4 switches, W=10 nf=2 each} 1760 470 0 0 0.15 0.15 {}
T {R30, R31: 36 kOhm, one pair a unit} 1760 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 860 0 0 {name=M31 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="L=1: L=0.15 leaks 0.1 uA off at fast, 85 C"}
C {sky130_fd_pr/nfet_01v8.sym} 1820 960 0 0 {name=M32 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=1 L=0.5: static, low leakage"}
C {sky130_fd_pr/nfet_01v8.sym} 2020 860 0 0 {name=M33 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="nfet pull-up: off plates rest at vdd - Vt, 1.93 V peak at fast"}
C {sky130_fd_pr/nfet_01v8.sym} 2020 960 0 0 {name=M34 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=1 L=0.5: static, low leakage"}
N 1800 860 1800 910 {}
N 1800 910 1800 960 {}
N 1760 910 1800 910 {}
C {devices/lab_pin.sym} 1760 910 0 0 {name=l63 lab=b2}
N 1840 890 1840 910 {}
N 1840 910 1840 930 {}
N 1840 910 1920 910 {}
N 1920 910 1960 910 {}
N 1960 910 1960 960 {}
N 1960 960 2000 960 {}
C {devices/lab_pin.sym} 1920 910 0 1 {name=l64 lab=g2}
C {devices/lab_pin.sym} 2000 860 0 0 {name=l65 lab=b2}
N 2040 890 2040 910 {}
N 2040 910 2040 930 {}
N 2040 910 2120 910 {}
C {devices/lab_pin.sym} 2120 910 0 1 {name=l66 lab=r2}
C {devices/lab_pin.sym} 1840 830 0 1 {name=l67 lab=gate_rail}
C {devices/lab_pin.sym} 1840 860 0 1 {name=l68 lab=gate_rail}
C {devices/lab_pin.sym} 2040 830 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 2040 860 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1840 990 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1840 960 0 1 {name=l72 lab=vss}
C {devices/lab_pin.sym} 2040 990 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 2040 960 0 1 {name=l74 lab=vss}
T {M31: pfet W=1 L=1, low leakage, on gate_rail} 1760 1010 0 0 0.15 0.15 {}
T {M32, M34: nfet W=1 L=0.5, static} 1760 1030 0 0 0.15 0.15 {}
T {M33: nfet pull-up W=1 L=0.5, plates at vdd - Vt} 1760 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 200 0 0 {name=C40[7:0] W=4.6 L=4.6 MF=1 model=cap_mim_m3_1 spiceprefix=X comment="one unit each, as C10"}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 200 0 0 {name=C41[7:0] W=4.6 L=4.6 MF=1 model=cap_mim_m3_1 spiceprefix=X comment="matches C40"}
C {devices/lab_pin.sym} 2300 170 0 0 {name=l75 lab=outp}
C {devices/lab_pin.sym} 2500 170 0 1 {name=l76 lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 2380 290 0 0 {name=M40[7:0] W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="one unit each, as M10"}
C {sky130_fd_pr/res_high_po.sym} 2240 290 2 0 {name=R40[7:0] W=0.35 L=36 model=res_high_po spiceprefix=X mult=1 comment="36 kOhm a plate: 15 units cost about 5% of tank loss"}
C {sky130_fd_pr/res_high_po.sym} 2560 350 2 0 {name=R41[7:0] W=0.35 L=36 model=res_high_po spiceprefix=X mult=1 comment="matches R40"}
N 2300 230 2300 260 {}
N 2300 260 2400 260 {}
C {devices/lab_pin.sym} 2300 260 0 1 {name=lpa3 lab=na3[7:0]}
C {devices/lab_pin.sym} 2500 320 0 0 {name=lpb3 lab=nb3[7:0]}
N 2240 260 2300 260 {}
N 2500 230 2500 320 {}
N 2400 320 2500 320 {}
N 2500 320 2560 320 {}
N 2240 320 2240 420 {}
N 2240 420 2560 420 {}
N 2560 420 2560 380 {}
C {devices/lab_pin.sym} 2360 290 0 0 {name=l77 lab=g3}
C {devices/lab_pin.sym} 2400 290 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 2260 290 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2580 350 0 1 {name=l80 lab=vss}
C {devices/lab_pin.sym} 2240 420 0 0 {name=l81 lab=r3}
T {C40, C41: 8 units, W=L=4.6 each} 2260 450 0 0 0.15 0.15 {}
T {M40: 8 switches, W=10 nf=2 each} 2260 470 0 0 0.15 0.15 {}
T {R40, R41: 36 kOhm, one pair a unit} 2260 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2320 860 0 0 {name=M41 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="L=1: L=0.15 leaks 0.1 uA off at fast, 85 C"}
C {sky130_fd_pr/nfet_01v8.sym} 2320 960 0 0 {name=M42 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=1 L=0.5: static, low leakage"}
C {sky130_fd_pr/nfet_01v8.sym} 2520 860 0 0 {name=M43 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="nfet pull-up: off plates rest at vdd - Vt, 1.93 V peak at fast"}
C {sky130_fd_pr/nfet_01v8.sym} 2520 960 0 0 {name=M44 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=1 L=0.5: static, low leakage"}
N 2300 860 2300 910 {}
N 2300 910 2300 960 {}
N 2260 910 2300 910 {}
C {devices/lab_pin.sym} 2260 910 0 0 {name=l82 lab=b3}
N 2340 890 2340 910 {}
N 2340 910 2340 930 {}
N 2340 910 2420 910 {}
N 2420 910 2460 910 {}
N 2460 910 2460 960 {}
N 2460 960 2500 960 {}
C {devices/lab_pin.sym} 2420 910 0 1 {name=l83 lab=g3}
C {devices/lab_pin.sym} 2500 860 0 0 {name=l84 lab=b3}
N 2540 890 2540 910 {}
N 2540 910 2540 930 {}
N 2540 910 2620 910 {}
C {devices/lab_pin.sym} 2620 910 0 1 {name=l85 lab=r3}
C {devices/lab_pin.sym} 2340 830 0 1 {name=l86 lab=gate_rail}
C {devices/lab_pin.sym} 2340 860 0 1 {name=l87 lab=gate_rail}
C {devices/lab_pin.sym} 2540 830 0 1 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 2540 860 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 2340 990 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 2340 960 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2540 990 0 1 {name=l92 lab=vss}
C {devices/lab_pin.sym} 2540 960 0 1 {name=l93 lab=vss}
T {M41: pfet W=1 L=1, low leakage, on gate_rail} 2260 1010 0 0 0.15 0.15 {}
T {M42, M44: nfet W=1 L=0.5, static} 2260 1030 0 0 0.15 0.15 {}
T {M43: nfet pull-up W=1 L=0.5, plates at vdd - Vt} 2260 1050 0 0 0.15 0.15 {}
T {GATE RAIL} 2760 620 0 0 0.3 0.3 {}
T {The inverters drive the on gates to gate_rail, 0.87 of vdd (1.72 V at fast) while enabled. An on switch's plates} 2760 650 0 0 0.15 0.15 {}
T {dip below vss with the tank's ripple and a gate kicks up when its bit turns off, so a gate at vdd saw 2.13 V at fast.} 2760 665 0 0 0.15 0.15 {}
T {When disabled M8 opens and gate_rail rests at vdd with no current. M9 holds the rail while the inverters switch.} 2760 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2840 780 2 0 {name=R1 W=0.35 L=12 model=res_high_po spiceprefix=X mult=3 comment="3 segments in parallel, 3.8 kOhm: rail time constant about 2 ns"}
C {sky130_fd_pr/res_high_po.sym} 2840 900 2 0 {name=R2 W=0.35 L=24 model=res_high_po spiceprefix=X mult=1 comment="2 segments in series, 23 kOhm: rail at 0.87 of vdd, 68 uA at fast"}
C {sky130_fd_pr/nfet_01v8.sym} 2820 1000 0 0 {name=M8 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=1 L=0.5: opens the divider when disabled, low leak"}
C {devices/lab_pin.sym} 2840 750 0 1 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 2860 780 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2860 900 0 1 {name=l96 lab=vss}
N 2840 810 2840 840 {}
N 2840 840 2840 870 {}
N 2840 840 2920 840 {}
C {devices/lab_pin.sym} 2920 840 0 1 {name=l97 lab=gate_rail}
N 2840 930 2840 970 {}
C {devices/lab_pin.sym} 2800 1000 0 0 {name=l98 lab=en}
C {devices/lab_pin.sym} 2840 1030 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 2840 1000 0 1 {name=l100 lab=vss}
T {R1: 3 plate segments in parallel, 3.8 kOhm, rail time constant about 2 ns} 2960 760 0 0 0.15 0.15 {}
T {R2: 2 segments in series, 23 kOhm, rail at 0.87 of vdd, 68 uA at fast} 2960 880 0 0 0.15 0.15 {}
T {M8: W=1 L=0.5, opens the divider when disabled} 2960 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 780 0 0 {name=M9 W=5 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=L=5: 0.2 pF, holds gate_rail within 0.1 V when three inverters switch"}
C {devices/lab_pin.sym} 3680 780 0 0 {name=l101 lab=gate_rail}
C {devices/lab_pin.sym} 3720 750 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 3720 780 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 3720 810 0 1 {name=l104 lab=vss}
T {M9: nfet W=L=5 gate capacitor, 0.2 pF on gate_rail} 3760 760 0 0 0.15 0.15 {}
