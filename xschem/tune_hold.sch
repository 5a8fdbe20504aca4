v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=vtune}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=vctl}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=mid}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=midb}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=en}
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=enb}
T {TUNE PATH} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M1 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X comment="W=10 low Vt: under 1.2 kohm across the tune range at slow"}
C {devices/lab_pin.sym} 20 170 2 0 {name=l1 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=midb}
C {devices/lab_pin.sym} 20 230 2 0 {name=l3 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 20 200 2 0 {name=l4 sig_type=std_logic lab=vss}
T {W=10 low Vt: under 1.2 kohm
across the tune range at slow} 40 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=M2 W=20 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X comment="W=20 low Vt: a standard pair reads 90 kohm at mid-rail, slow"}
C {devices/lab_pin.sym} 320 230 2 0 {name=l5 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 280 200 0 0 {name=l6 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 320 170 2 0 {name=l7 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 320 200 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {W=20 low Vt: a standard pair
reads 90 kohm at mid-rail,
slow} 340 240 0 0 0.15 0.15 {}
T {REPLICA OF THE VARACTOR STEP} 0 400 0 0 0.3 0.3 {}
T {About 48 uA at tt while the search counts, so vctl settles with a 12 ns time constant.} 0 490 0 0 0.2 0.2 {}
T {The held level follows the C-V step of the varactor, which moves with the pfet threshold,} 0 440 0 0 0.2 0.2 {}
T {so that the search counts near the middle of the fine-tune span.} 0 465 0 0 0.2 0.2 {}
T {The step sits at a gate-to-well voltage that VDD does not move, so the ideal level follows VDD almost one for one.} 0 515 0 0 0.2 0.2 {}
T {A mix of VDD and a diode cannot do that without a reference, so at 85 C and 1.62 V the level sits above mid-span.} 0 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M3 W=24 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=24: on only while the search counts, 5 mV drop at 75 uA"}
T {W=24: on only while the search
counts, 5 mV drop at 75 uA} 40 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 570 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l10 sig_type=std_logic lab=midb}
C {devices/lab_pin.sym} 20 630 2 0 {name=l11 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 20 600 2 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=M4 W=24 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=24: as M3, opens the replica when disabled"}
T {W=24: as M3, opens the replica
when disabled} 340 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 570 2 0 {name=l13 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 280 600 0 0 {name=l14 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 320 630 2 0 {name=l15 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 320 600 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 600 0 0 {name=R1 L=16.5 model=res_high_po_0p35 spiceprefix=X mult=1 comment="L=16.5: sets the vdd share, fitted with R2 and R3 over the corners"}
T {L=16.5: sets the vdd share, fitted
with R2 and R3 over the corners} 620 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 600 570 2 0 {name=l17 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 600 630 2 0 {name=l18 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 580 600 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 600 0 0 {name=R3 L=25 model=res_high_po_0p35 spiceprefix=X mult=1 comment="L=25: sets the level at tt with R1"}
T {L=25: sets the level at tt with R1} 920 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 900 570 2 0 {name=l20 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 900 630 2 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 600 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 600 0 0 {name=R2 L=15 model=res_high_po_0p35 spiceprefix=X mult=1 comment="L=15: sets the pfet share"}
T {L=15: sets the pfet share} 1220 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1200 570 2 0 {name=l23 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 1200 630 2 0 {name=l24 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=M7 W=60 L=0.18 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=60 nf=12 L=0.18: varactor fingers with the well on the source, wide to sit near weak inversion, where Vsg falls faster when hot"}
T {W=60 nf=12 L=0.18: varactor
fingers with the well on the
source, wide to sit near weak
inversion, where Vsg falls
faster when hot} 1540 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1520 570 2 0 {name=l26 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 630 2 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 600 2 0 {name=l29 sig_type=std_logic lab=rep}
T {HOLD GATE} 0 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=M5 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X comment="W=10 low Vt: conducts near mid-rail at the slow corner"}
T {W=10 low Vt: conducts near
mid-rail at the slow corner} 40 1040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 970 2 0 {name=l30 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l31 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 1030 2 0 {name=l32 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 20 1000 2 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1000 0 0 {name=M6 W=20 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X comment="W=20 low Vt: a standard pfet is in weak inversion at 0.93 V, slow"}
T {W=20 low Vt: a standard pfet
is in weak inversion at 0.93
V, slow} 340 1040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 970 2 0 {name=l34 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l35 sig_type=std_logic lab=midb}
C {devices/lab_pin.sym} 320 1030 2 0 {name=l36 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 320 1000 2 0 {name=l37 sig_type=std_logic lab=vdd}
