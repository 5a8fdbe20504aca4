v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 0 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -600 40 0 0 {name=p_vss lab=vss}
C {devices/iopin.sym} -600 80 0 0 {name=p_outp lab=outp}
C {devices/iopin.sym} -600 120 0 0 {name=p_outn lab=outn}
C {devices/ipin.sym} -600 160 0 0 {name=p_ib lab=ib}
C {devices/ipin.sym} -600 200 0 0 {name=p_en lab=en}
C {devices/ipin.sym} -600 240 0 0 {name=p_enb lab=enb}
C {devices/ipin.sym} -600 280 0 0 {name=p_b0 lab=b0}
C {devices/ipin.sym} -600 320 0 0 {name=p_b1 lab=b1}
C {devices/ipin.sym} -600 360 0 0 {name=p_b2 lab=b2}
C {devices/ipin.sym} -600 400 0 0 {name=p_b3 lab=b3}
T {CROSS-COUPLED PAIR} -200 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -200 0 0 {name=M1 W=60 L=0.15 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=60: gm*Rp=3.8 at code 0, slow"}
C {devices/lab_pin.sym} -80 -230 0 0 {name=l1 lab=outp}
C {devices/lab_pin.sym} -120 -200 0 0 {name=l2 lab=outn}
C {devices/lab_pin.sym} -80 -170 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} -80 -200 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=M2 W=60 L=0.15 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=60: matches M1"}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l5 lab=outn}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l6 lab=outp}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l8 lab=vss}
T {TAIL MIRROR} -200 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=M3 W=5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=5 L=0.5: 200 uA at Vdsat 0.3 V"}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l9 lab=ib}
C {devices/lab_pin.sym} -120 0 0 0 {name=l10 lab=ib}
C {devices/lab_pin.sym} -80 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} -80 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M4 W=100 L=0.5 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="20 fingers of M3: 4 mA"}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} 80 0 0 0 {name=l14 lab=ib}
C {devices/lab_pin.sym} 120 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 120 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="minimum: holds the mirror gate at vss when off"}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l17 lab=ib}
C {devices/lab_pin.sym} 280 0 0 0 {name=l18 lab=enb}
C {devices/lab_pin.sym} 320 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l20 lab=vss}
T {FIXED TANK CAPACITANCE} -200 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 200 0 0 {name=C1 W=16.45 L=16.45 MF=1 model=cap_mim_m3_1 spiceprefix=X comment="16.45: code 15 high end at 5.2 GHz"}
C {devices/lab_pin.sym} -100 170 0 0 {name=l21 lab=outp}
C {devices/lab_pin.sym} -100 230 0 0 {name=l22 lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=M6 W=100 L=0.5 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=100: MOS share keeps the cap corner shift near 4%"}
C {devices/lab_pin.sym} 120 170 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 80 200 0 0 {name=l24 lab=outp}
C {devices/lab_pin.sym} 120 230 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 120 200 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M7 W=100 L=0.5 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=100: matches M6"}
C {devices/lab_pin.sym} 320 170 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 280 200 0 0 {name=l28 lab=outn}
C {devices/lab_pin.sym} 320 230 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 320 200 0 0 {name=l30 lab=vss}
T {BAND BANK} -200 300 0 0 0.3 0.3 {}
T {An off unit has its plates pulled to vdd through R, so its switch sees Vgs = -vdd and no junction forward-biases.} 200 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 400 0 0 {name=C10 W=4.25 L=4.25 MF=1 model=cap_mim_m3_1 spiceprefix=X comment="4.25: 17 fF differential step"}
C {devices/lab_pin.sym} -100 370 0 0 {name=l31 lab=outp}
C {devices/lab_pin.sym} -100 430 0 0 {name=l32 lab=na0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C11 W=4.25 L=4.25 MF=1 model=cap_mim_m3_1 spiceprefix=X comment="matches C10"}
C {devices/lab_pin.sym} 0 370 0 0 {name=l33 lab=outn}
C {devices/lab_pin.sym} 0 430 0 0 {name=l34 lab=nb0}
C {sky130_fd_pr/nfet_01v8.sym} 100 550 0 0 {name=M10 W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=10 per unit: unit Q about 40 when on"}
C {devices/lab_pin.sym} 120 520 0 0 {name=l35 lab=na0}
C {devices/lab_pin.sym} 80 550 0 0 {name=l36 lab=g0}
C {devices/lab_pin.sym} 120 580 0 0 {name=l37 lab=nb0}
C {devices/lab_pin.sym} 120 550 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 550 0 0 {name=R10 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1 comment="40 kOhm: 1% of tank loss"}
C {devices/lab_pin.sym} 300 520 0 0 {name=l39 lab=na0}
C {devices/lab_pin.sym} 300 580 0 0 {name=l40 lab=r0}
C {devices/lab_pin.sym} 280 550 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 550 0 0 {name=R11 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1 comment="matches R10"}
C {devices/lab_pin.sym} 400 520 0 0 {name=l42 lab=nb0}
C {devices/lab_pin.sym} 400 580 0 0 {name=l43 lab=r0}
C {devices/lab_pin.sym} 380 550 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 750 0 0 {name=M11 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="L=1: L=0.15 leaks 0.1 uA off at fast, 85 C"}
C {devices/lab_pin.sym} 120 780 0 0 {name=l45 lab=g0}
C {devices/lab_pin.sym} 80 750 0 0 {name=l46 lab=b0}
C {devices/lab_pin.sym} 120 720 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 120 750 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 850 0 0 {name=M12 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=1 L=0.5: static, low leakage"}
C {devices/lab_pin.sym} 120 820 0 0 {name=l49 lab=g0}
C {devices/lab_pin.sym} 80 850 0 0 {name=l50 lab=b0}
C {devices/lab_pin.sym} 120 880 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 120 850 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 750 0 0 {name=M13 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="L=1: as M11"}
C {devices/lab_pin.sym} 420 780 0 0 {name=l53 lab=r0}
C {devices/lab_pin.sym} 380 750 0 0 {name=l54 lab=g0}
C {devices/lab_pin.sym} 420 720 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 420 750 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 850 0 0 {name=M14 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=1 L=0.5: static, low leakage"}
C {devices/lab_pin.sym} 420 820 0 0 {name=l57 lab=r0}
C {devices/lab_pin.sym} 380 850 0 0 {name=l58 lab=g0}
C {devices/lab_pin.sym} 420 880 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 420 850 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=C20 W=4.25 L=4.25 MF=2 model=cap_mim_m3_1 spiceprefix=X comment="2 units of C10"}
C {devices/lab_pin.sym} 800 370 0 0 {name=l61 lab=outp}
C {devices/lab_pin.sym} 800 430 0 0 {name=l62 lab=na1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 400 0 0 {name=C21 W=4.25 L=4.25 MF=2 model=cap_mim_m3_1 spiceprefix=X comment="matches C20"}
C {devices/lab_pin.sym} 900 370 0 0 {name=l63 lab=outn}
C {devices/lab_pin.sym} 900 430 0 0 {name=l64 lab=nb1}
C {sky130_fd_pr/nfet_01v8.sym} 1000 550 0 0 {name=M20 W=20 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="2 units of M10"}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l65 lab=na1}
C {devices/lab_pin.sym} 980 550 0 0 {name=l66 lab=g1}
C {devices/lab_pin.sym} 1020 580 0 0 {name=l67 lab=nb1}
C {devices/lab_pin.sym} 1020 550 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 550 0 0 {name=R20 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1 comment="40 kOhm: 1% of tank loss"}
C {devices/lab_pin.sym} 1200 520 0 0 {name=l69 lab=na1}
C {devices/lab_pin.sym} 1200 580 0 0 {name=l70 lab=r1}
C {devices/lab_pin.sym} 1180 550 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 550 0 0 {name=R21 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1 comment="matches R20"}
C {devices/lab_pin.sym} 1300 520 0 0 {name=l72 lab=nb1}
C {devices/lab_pin.sym} 1300 580 0 0 {name=l73 lab=r1}
C {devices/lab_pin.sym} 1280 550 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 750 0 0 {name=M21 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="L=1: L=0.15 leaks 0.1 uA off at fast, 85 C"}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l75 lab=g1}
C {devices/lab_pin.sym} 980 750 0 0 {name=l76 lab=b1}
C {devices/lab_pin.sym} 1020 720 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1020 750 0 0 {name=l78 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 850 0 0 {name=M22 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=1 L=0.5: static, low leakage"}
C {devices/lab_pin.sym} 1020 820 0 0 {name=l79 lab=g1}
C {devices/lab_pin.sym} 980 850 0 0 {name=l80 lab=b1}
C {devices/lab_pin.sym} 1020 880 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1020 850 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 750 0 0 {name=M23 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="L=1: as M21"}
C {devices/lab_pin.sym} 1320 780 0 0 {name=l83 lab=r1}
C {devices/lab_pin.sym} 1280 750 0 0 {name=l84 lab=g1}
C {devices/lab_pin.sym} 1320 720 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1320 750 0 0 {name=l86 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 850 0 0 {name=M24 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=1 L=0.5: static, low leakage"}
C {devices/lab_pin.sym} 1320 820 0 0 {name=l87 lab=r1}
C {devices/lab_pin.sym} 1280 850 0 0 {name=l88 lab=g1}
C {devices/lab_pin.sym} 1320 880 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 1320 850 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 400 0 0 {name=C30 W=4.25 L=4.25 MF=4 model=cap_mim_m3_1 spiceprefix=X comment="4 units of C10"}
C {devices/lab_pin.sym} 1700 370 0 0 {name=l91 lab=outp}
C {devices/lab_pin.sym} 1700 430 0 0 {name=l92 lab=na2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 400 0 0 {name=C31 W=4.25 L=4.25 MF=4 model=cap_mim_m3_1 spiceprefix=X comment="matches C30"}
C {devices/lab_pin.sym} 1800 370 0 0 {name=l93 lab=outn}
C {devices/lab_pin.sym} 1800 430 0 0 {name=l94 lab=nb2}
C {sky130_fd_pr/nfet_01v8.sym} 1900 550 0 0 {name=M30 W=40 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="4 units of M10"}
C {devices/lab_pin.sym} 1920 520 0 0 {name=l95 lab=na2}
C {devices/lab_pin.sym} 1880 550 0 0 {name=l96 lab=g2}
C {devices/lab_pin.sym} 1920 580 0 0 {name=l97 lab=nb2}
C {devices/lab_pin.sym} 1920 550 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 550 0 0 {name=R30 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1 comment="40 kOhm: 1% of tank loss"}
C {devices/lab_pin.sym} 2100 520 0 0 {name=l99 lab=na2}
C {devices/lab_pin.sym} 2100 580 0 0 {name=l100 lab=r2}
C {devices/lab_pin.sym} 2080 550 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 550 0 0 {name=R31 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1 comment="matches R30"}
C {devices/lab_pin.sym} 2200 520 0 0 {name=l102 lab=nb2}
C {devices/lab_pin.sym} 2200 580 0 0 {name=l103 lab=r2}
C {devices/lab_pin.sym} 2180 550 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 750 0 0 {name=M31 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="L=1: L=0.15 leaks 0.1 uA off at fast, 85 C"}
C {devices/lab_pin.sym} 1920 780 0 0 {name=l105 lab=g2}
C {devices/lab_pin.sym} 1880 750 0 0 {name=l106 lab=b2}
C {devices/lab_pin.sym} 1920 720 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1920 750 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 850 0 0 {name=M32 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=1 L=0.5: static, low leakage"}
C {devices/lab_pin.sym} 1920 820 0 0 {name=l109 lab=g2}
C {devices/lab_pin.sym} 1880 850 0 0 {name=l110 lab=b2}
C {devices/lab_pin.sym} 1920 880 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1920 850 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 750 0 0 {name=M33 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="L=1: as M31"}
C {devices/lab_pin.sym} 2220 780 0 0 {name=l113 lab=r2}
C {devices/lab_pin.sym} 2180 750 0 0 {name=l114 lab=g2}
C {devices/lab_pin.sym} 2220 720 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 2220 750 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 850 0 0 {name=M34 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=1 L=0.5: static, low leakage"}
C {devices/lab_pin.sym} 2220 820 0 0 {name=l117 lab=r2}
C {devices/lab_pin.sym} 2180 850 0 0 {name=l118 lab=g2}
C {devices/lab_pin.sym} 2220 880 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2220 850 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 400 0 0 {name=C40 W=4.25 L=4.25 MF=8 model=cap_mim_m3_1 spiceprefix=X comment="8 units of C10"}
C {devices/lab_pin.sym} 2600 370 0 0 {name=l121 lab=outp}
C {devices/lab_pin.sym} 2600 430 0 0 {name=l122 lab=na3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 400 0 0 {name=C41 W=4.25 L=4.25 MF=8 model=cap_mim_m3_1 spiceprefix=X comment="matches C40"}
C {devices/lab_pin.sym} 2700 370 0 0 {name=l123 lab=outn}
C {devices/lab_pin.sym} 2700 430 0 0 {name=l124 lab=nb3}
C {sky130_fd_pr/nfet_01v8.sym} 2800 550 0 0 {name=M40 W=80 L=0.15 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="8 units of M10"}
C {devices/lab_pin.sym} 2820 520 0 0 {name=l125 lab=na3}
C {devices/lab_pin.sym} 2780 550 0 0 {name=l126 lab=g3}
C {devices/lab_pin.sym} 2820 580 0 0 {name=l127 lab=nb3}
C {devices/lab_pin.sym} 2820 550 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 550 0 0 {name=R40 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1 comment="40 kOhm: 1% of tank loss"}
C {devices/lab_pin.sym} 3000 520 0 0 {name=l129 lab=na3}
C {devices/lab_pin.sym} 3000 580 0 0 {name=l130 lab=r3}
C {devices/lab_pin.sym} 2980 550 0 0 {name=l131 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3100 550 0 0 {name=R41 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1 comment="matches R40"}
C {devices/lab_pin.sym} 3100 520 0 0 {name=l132 lab=nb3}
C {devices/lab_pin.sym} 3100 580 0 0 {name=l133 lab=r3}
C {devices/lab_pin.sym} 3080 550 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 750 0 0 {name=M41 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="L=1: L=0.15 leaks 0.1 uA off at fast, 85 C"}
C {devices/lab_pin.sym} 2820 780 0 0 {name=l135 lab=g3}
C {devices/lab_pin.sym} 2780 750 0 0 {name=l136 lab=b3}
C {devices/lab_pin.sym} 2820 720 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 2820 750 0 0 {name=l138 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 850 0 0 {name=M42 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=1 L=0.5: static, low leakage"}
C {devices/lab_pin.sym} 2820 820 0 0 {name=l139 lab=g3}
C {devices/lab_pin.sym} 2780 850 0 0 {name=l140 lab=b3}
C {devices/lab_pin.sym} 2820 880 0 0 {name=l141 lab=vss}
C {devices/lab_pin.sym} 2820 850 0 0 {name=l142 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3100 750 0 0 {name=M43 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="L=1: as M41"}
C {devices/lab_pin.sym} 3120 780 0 0 {name=l143 lab=r3}
C {devices/lab_pin.sym} 3080 750 0 0 {name=l144 lab=g3}
C {devices/lab_pin.sym} 3120 720 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 3120 750 0 0 {name=l146 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3100 850 0 0 {name=M44 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=1 L=0.5: static, low leakage"}
C {devices/lab_pin.sym} 3120 820 0 0 {name=l147 lab=r3}
C {devices/lab_pin.sym} 3080 850 0 0 {name=l148 lab=g3}
C {devices/lab_pin.sym} 3120 880 0 0 {name=l149 lab=vss}
C {devices/lab_pin.sym} 3120 850 0 0 {name=l150 lab=vss}
