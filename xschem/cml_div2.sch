v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1100 -280 0 1 {name=p0 lab=vdd}
C {devices/iopin.sym} -1100 360 0 1 {name=p1 lab=vss}
C {devices/iopin.sym} -1100 180 0 1 {name=p2 lab=inp}
C {devices/iopin.sym} -1100 240 0 1 {name=p3 lab=inn}
C {devices/iopin.sym} 1900 -120 0 0 {name=p4 lab=outp}
C {devices/iopin.sym} 1900 -180 0 0 {name=p5 lab=outn}
C {devices/iopin.sym} -1100 0 0 1 {name=p6 lab=ib}
C {devices/iopin.sym} -1100 320 0 1 {name=p7 lab=en}
C {devices/iopin.sym} -1100 280 0 1 {name=p8 lab=enb}
T {not used} -1180 335 0 0 0.15 0.15 {}
T {TAIL BIAS AND CLOCK COMMON MODE} -1040 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -120 60 0 0 {name=R1 L=12 model=res_high_po_1p41 spiceprefix=X mult=1 comment="L=12: 3 kohm puts the clock common mode 0.3 V over the diode"}
C {sky130_fd_pr/nfet_01v8.sym} -100 280 0 1 {name=M1 W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=8 L=0.5: 100 uA diode"}
C {sky130_fd_pr/nfet_01v8.sym} -340 280 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=1: tails off when disabled"}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 150 2 1 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X comment="10x10 um: about 200 fF, under 10% loss into the clock gates"}
C {sky130_fd_pr/cap_mim_m3_1.sym} -440 150 2 1 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X comment="as C1"}
C {sky130_fd_pr/res_high_po_0p35.sym} -800 60 2 1 {name=R2 L=20 model=res_high_po_0p35 spiceprefix=X mult=1 comment="L=20: 20 kohm, 40 MHz corner, 4 ns to settle after enable"}
C {sky130_fd_pr/res_high_po_0p35.sym} -440 60 2 1 {name=R3 L=20 model=res_high_po_0p35 spiceprefix=X mult=1 comment="as R2"}
N -1100 0 -800 0 {lab=ib}
N -800 0 -440 0 {lab=ib}
N -440 0 -120 0 {lab=ib}
N -120 0 -120 30 {lab=ib}
N -800 0 -800 30 {lab=ib}
N -800 90 -800 120 {lab=clkp}
C {devices/lab_pin.sym} -800 120 0 0 {name=l1 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} -820 60 0 0 {name=l2 sig_type=std_logic lab=vss}
N -800 180 -1100 180 {lab=inp}
N -440 0 -440 30 {lab=ib}
N -440 90 -440 120 {lab=clkn}
C {devices/lab_pin.sym} -440 120 0 0 {name=l3 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} -460 60 0 0 {name=l4 sig_type=std_logic lab=vss}
N -440 180 -440 240 {lab=inn}
N -440 240 -1100 240 {lab=inn}
N -120 90 -120 170 {lab=nbias}
N -120 170 -120 200 {lab=nbias}
N -120 200 -120 220 {lab=nbias}
N -120 220 -120 250 {lab=nbias}
C {devices/lab_pin.sym} -120 170 0 1 {name=l5 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -140 60 0 0 {name=l6 sig_type=std_logic lab=vss}
N -80 280 0 280 {lab=nbias}
N 0 280 400 280 {lab=nbias}
N 0 280 0 220 {lab=nbias}
N 0 220 -120 220 {lab=nbias}
N -320 250 -320 200 {lab=nbias}
N -320 200 -120 200 {lab=nbias}
N -1100 280 -360 280 {lab=enb}
N -120 280 -120 310 {lab=vss}
N -120 310 -120 360 {lab=vss}
N -320 280 -320 310 {lab=vss}
N -320 310 -320 360 {lab=vss}
T {L=20: 20 kohm, 40 MHz corner,} -680 50 0 0 0.15 0.15 {}
T {4 ns to settle after enable} -680 65 0 0 0.15 0.15 {}
T {as R2} -320 50 0 0 0.15 0.15 {}
T {10x10 um: about 200 fF,} -680 140 0 0 0.15 0.15 {}
T {under 10% loss into} -680 155 0 0 0.15 0.15 {}
T {the clock gates} -680 170 0 0 0.15 0.15 {}
T {as C1} -320 140 0 0 0.15 0.15 {}
T {L=12: 3 kohm puts the clock} -105 95 0 0 0.15 0.15 {}
T {common mode 0.3 V over the diode} -105 110 0 0 0.15 0.15 {}
T {W=8 L=0.5: 100 uA diode} -130 305 0 1 0.15 0.15 {}
T {W=1: tails off} -310 305 0 0 0.15 0.15 {}
T {when disabled} -310 320 0 0 0.15 0.15 {}
T {MASTER LATCH} 100 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 280 0 0 {name=M3 W=24 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=24: 1:3 mirror, 300 uA per latch"}
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 0 {name=M4 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=8: low Vov so 0.1 V of clock steers the tail"}
C {sky130_fd_pr/nfet_01v8.sym} 680 140 0 1 {name=M5 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="as M4"}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M6 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=4: tracks the slave output within a half period at 2.5 GHz"}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 1 {name=M7 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="as M6"}
C {sky130_fd_pr/nfet_01v8.sym} 540 0 0 0 {name=M8 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=4: hold gain above 1 at fast, res low, 85 C"}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 1 {name=M9 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="as M8"}
C {sky130_fd_pr/res_high_po_1p41.sym} 760 -200 0 1 {name=R4 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1 comment="L=7.5: 2 kohm, 0.5 V swing, low level above the sample node at slow"}
C {sky130_fd_pr/res_high_po_1p41.sym} 120 -200 0 0 {name=R5 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1 comment="as R4"}
N 120 -170 120 -140 {lab=mqn}
N 120 -140 120 -30 {lab=mqn}
N 120 -140 340 -140 {lab=mqn}
N 340 -140 560 -140 {lab=mqn}
N 560 -140 560 -30 {lab=mqn}
C {devices/lab_wire.sym} 340 -140 0 0 {name=l7 sig_type=std_logic lab=mqn}
N 760 -170 760 -120 {lab=mq}
N 760 -120 760 -80 {lab=mq}
N 760 -80 760 -30 {lab=mq}
N 320 -30 320 -80 {lab=mq}
N 320 -80 500 -80 {lab=mq}
N 500 -80 660 -80 {lab=mq}
N 660 -80 760 -80 {lab=mq}
C {devices/lab_wire.sym} 660 -80 0 0 {name=l8 sig_type=std_logic lab=mq}
N 520 0 500 0 {lab=mq}
N 500 0 500 -80 {lab=mq}
N 120 -230 120 -280 {lab=vdd}
N 760 -230 760 -280 {lab=vdd}
C {devices/lab_pin.sym} 100 -200 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -200 0 1 {name=l10 sig_type=std_logic lab=vss}
N 120 30 120 60 {lab=msample}
N 120 60 220 60 {lab=msample}
N 320 30 320 60 {lab=msample}
N 320 60 220 60 {lab=msample}
N 220 60 220 85 {lab=msample}
N 220 85 220 110 {lab=msample}
C {devices/lab_pin.sym} 220 85 0 1 {name=l11 sig_type=std_logic lab=msample}
N 120 0 220 0 {lab=vss}
N 220 0 320 0 {lab=vss}
C {devices/lab_wire.sym} 220 0 0 0 {name=l12 sig_type=std_logic lab=vss}
N 560 30 560 60 {lab=mhold}
N 560 60 660 60 {lab=mhold}
N 760 30 760 60 {lab=mhold}
N 760 60 660 60 {lab=mhold}
N 660 60 660 85 {lab=mhold}
N 660 85 660 110 {lab=mhold}
C {devices/lab_pin.sym} 660 85 0 1 {name=l13 sig_type=std_logic lab=mhold}
N 560 0 660 0 {lab=vss}
N 660 0 760 0 {lab=vss}
C {devices/lab_wire.sym} 660 0 0 0 {name=l14 sig_type=std_logic lab=vss}
N 220 170 220 200 {lab=mtail}
N 220 200 440 200 {lab=mtail}
N 660 170 660 200 {lab=mtail}
N 660 200 440 200 {lab=mtail}
N 440 200 440 225 {lab=mtail}
N 440 225 440 250 {lab=mtail}
C {devices/lab_pin.sym} 440 225 0 1 {name=l15 sig_type=std_logic lab=mtail}
N 220 140 440 140 {lab=vss}
N 440 140 660 140 {lab=vss}
C {devices/lab_wire.sym} 440 140 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 140 0 0 {name=l17 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 700 140 0 1 {name=l18 sig_type=std_logic lab=clkn}
N 440 280 440 310 {lab=vss}
N 440 310 440 360 {lab=vss}
C {devices/lab_pin.sym} 80 0 0 0 {name=l19 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 360 0 0 1 {name=l20 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 800 0 0 1 {name=l21 sig_type=std_logic lab=mqn}
T {W=24: 1:3 mirror,} 450 305 0 0 0.15 0.15 {}
T {300 uA per latch} 450 320 0 0 0.15 0.15 {}
T {W=8: low Vov so 0.1 V} 230 165 0 0 0.15 0.15 {}
T {of clock steers the tail} 230 180 0 0 0.15 0.15 {}
T {as M4} 650 165 0 1 0.15 0.15 {}
T {W=4: tracks the slave output} 130 25 0 0 0.15 0.15 {}
T {within a half period at 2.5 GHz} 130 40 0 0 0.15 0.15 {}
T {as M6} 310 25 0 1 0.15 0.15 {}
T {W=4: hold gain above 1} 570 25 0 0 0.15 0.15 {}
T {at fast, res low, 85 C} 570 40 0 0 0.15 0.15 {}
T {as M8} 750 25 0 1 0.15 0.15 {}
T {L=7.5: 2 kohm, 0.5 V swing,} 570 -225 0 1 0.15 0.15 {}
T {low level above the} 570 -210 0 1 0.15 0.15 {}
T {sample node at slow} 570 -195 0 1 0.15 0.15 {}
T {as R4} 240 -225 0 0 0.15 0.15 {}
T {SLAVE LATCH} 1000 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 280 0 0 {name=M10 W=24 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="as M3"}
C {sky130_fd_pr/nfet_01v8.sym} 1100 140 0 0 {name=M11 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="as M4"}
C {sky130_fd_pr/nfet_01v8.sym} 1580 140 0 1 {name=M12 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="as M4"}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M13 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="as M6"}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 1 {name=M14 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="as M6"}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=M15 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="as M8"}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 1 {name=M16 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="as M8"}
C {sky130_fd_pr/res_high_po_1p41.sym} 1660 -200 0 1 {name=R6 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1 comment="as R4"}
C {sky130_fd_pr/res_high_po_1p41.sym} 1020 -200 0 0 {name=R7 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1 comment="as R4"}
N 1020 -170 1020 -140 {lab=outn}
N 1020 -140 1020 -30 {lab=outn}
N 1020 -140 1240 -140 {lab=outn}
N 1240 -140 1460 -140 {lab=outn}
N 1460 -140 1460 -30 {lab=outn}
C {devices/lab_wire.sym} 1240 -140 0 0 {name=l22 sig_type=std_logic lab=outn}
N 1660 -170 1660 -120 {lab=outp}
N 1660 -120 1660 -80 {lab=outp}
N 1660 -80 1660 -30 {lab=outp}
N 1220 -30 1220 -80 {lab=outp}
N 1220 -80 1400 -80 {lab=outp}
N 1400 -80 1560 -80 {lab=outp}
N 1560 -80 1660 -80 {lab=outp}
C {devices/lab_wire.sym} 1560 -80 0 0 {name=l23 sig_type=std_logic lab=outp}
N 1420 0 1400 0 {lab=outp}
N 1400 0 1400 -80 {lab=outp}
N 1020 -230 1020 -280 {lab=vdd}
N 1660 -230 1660 -280 {lab=vdd}
C {devices/lab_pin.sym} 1000 -200 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 -200 0 1 {name=l25 sig_type=std_logic lab=vss}
N 1020 30 1020 60 {lab=ssample}
N 1020 60 1120 60 {lab=ssample}
N 1220 30 1220 60 {lab=ssample}
N 1220 60 1120 60 {lab=ssample}
N 1120 60 1120 85 {lab=ssample}
N 1120 85 1120 110 {lab=ssample}
C {devices/lab_pin.sym} 1120 85 0 1 {name=l26 sig_type=std_logic lab=ssample}
N 1020 0 1120 0 {lab=vss}
N 1120 0 1220 0 {lab=vss}
C {devices/lab_wire.sym} 1120 0 0 0 {name=l27 sig_type=std_logic lab=vss}
N 1460 30 1460 60 {lab=shold}
N 1460 60 1560 60 {lab=shold}
N 1660 30 1660 60 {lab=shold}
N 1660 60 1560 60 {lab=shold}
N 1560 60 1560 85 {lab=shold}
N 1560 85 1560 110 {lab=shold}
C {devices/lab_pin.sym} 1560 85 0 1 {name=l28 sig_type=std_logic lab=shold}
N 1460 0 1560 0 {lab=vss}
N 1560 0 1660 0 {lab=vss}
C {devices/lab_wire.sym} 1560 0 0 0 {name=l29 sig_type=std_logic lab=vss}
N 1120 170 1120 200 {lab=stail}
N 1120 200 1340 200 {lab=stail}
N 1560 170 1560 200 {lab=stail}
N 1560 200 1340 200 {lab=stail}
N 1340 200 1340 225 {lab=stail}
N 1340 225 1340 250 {lab=stail}
C {devices/lab_pin.sym} 1340 225 0 1 {name=l30 sig_type=std_logic lab=stail}
N 1120 140 1340 140 {lab=vss}
N 1340 140 1560 140 {lab=vss}
C {devices/lab_wire.sym} 1340 140 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 140 0 0 {name=l32 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 1600 140 0 1 {name=l33 sig_type=std_logic lab=clkp}
N 1340 280 1340 310 {lab=vss}
N 1340 310 1340 360 {lab=vss}
C {devices/lab_pin.sym} 1300 280 0 0 {name=l34 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 980 0 0 0 {name=l35 sig_type=std_logic lab=mq}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l36 sig_type=std_logic lab=mqn}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l37 sig_type=std_logic lab=outn}
N 1660 -120 1900 -120 {lab=outp}
T {as M3} 1350 305 0 0 0.15 0.15 {}
T {as M4} 1130 165 0 0 0.15 0.15 {}
T {as M4} 1550 165 0 1 0.15 0.15 {}
T {as M6} 1030 25 0 0 0.15 0.15 {}
T {as M6} 1210 25 0 1 0.15 0.15 {}
T {as M8} 1470 25 0 0 0.15 0.15 {}
T {as M8} 1650 25 0 1 0.15 0.15 {}
T {as R4} 1140 -225 0 0 0.15 0.15 {}
T {as R4} 1570 -225 0 1 0.15 0.15 {}
N -1100 -280 120 -280 {lab=vdd}
N 120 -280 760 -280 {lab=vdd}
N 760 -280 1020 -280 {lab=vdd}
N 1020 -280 1660 -280 {lab=vdd}
N -1100 360 -320 360 {lab=vss}
N -320 360 -120 360 {lab=vss}
N -120 360 440 360 {lab=vss}
N 440 360 1340 360 {lab=vss}
