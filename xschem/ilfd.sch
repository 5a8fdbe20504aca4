v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=inj}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=lop}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=lon}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=ib}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=en}
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=enb}
C {devices/iopin.sym} -400 320 0 0 {name=p8 lab=b0}
C {devices/iopin.sym} -400 360 0 0 {name=p9 lab=b1}
C {devices/iopin.sym} -400 400 0 0 {name=p10 lab=b2}
C {devices/iopin.sym} -400 440 0 0 {name=p11 lab=b3}
T {TAIL MIRROR AND INJECTION DEVICE} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=M1 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=3: 100 uA diode"}
C {devices/lab_pin.sym} 20 120 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 150 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 180 0 0 {name=l3 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 150 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {W=3: 100 uA diode} 20 195 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 150 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=1: holds the diode gate at vdd when disabled"}
C {devices/lab_pin.sym} 320 120 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 150 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 320 180 0 0 {name=l7 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 320 150 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {W=1: holds the diode gate at vdd when disabled} 320 195 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 150 0 0 {name=M3 W=20 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=20: 1:6.7 of the diode, keeps the divider oscillating before injection"}
C {devices/lab_pin.sym} 620 120 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 150 0 0 {name=l10 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 620 180 0 0 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 150 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {W=20: 1:6.7 of the diode, keeps the divider oscillating before injection} 620 195 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 150 0 0 {name=M4 W=45 L=0.15 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=45: gate 47 fF, most of the tail current"}
C {devices/lab_pin.sym} 920 120 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 150 0 0 {name=l14 sig_type=std_logic lab=inj}
C {devices/lab_pin.sym} 920 180 0 0 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 150 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {W=45: gate 47 fF, most of the tail current} 920 195 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1200 150 0 0 {name=R1 W=0.35 L=9.8 model=res_high_po spiceprefix=X mult=1 comment="10k: DC gate bias, 3.4 ns with the coupling cap"}
C {devices/lab_pin.sym} 1200 120 0 0 {name=l17 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1200 180 0 0 {name=l18 sig_type=std_logic lab=inj}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l19 sig_type=std_logic lab=vss}
T {10k: DC gate bias, 3.4 ns with the coupling cap} 1220 195 0 0 0.15 0.15 {}
T {CROSS-COUPLED PAIR} 0 450 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M5 W=100 L=0.15 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=100, own well on the tail: -gm/2 is 1.6 times the tank loss before injection"}
C {devices/lab_pin.sym} 20 570 0 0 {name=l20 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 600 0 0 {name=l21 sig_type=std_logic lab=lon}
C {devices/lab_pin.sym} 20 630 0 0 {name=l22 sig_type=std_logic lab=lop}
C {devices/lab_pin.sym} 20 600 0 0 {name=l23 sig_type=std_logic lab=tail}
T {W=100, own well on the tail: -gm/2 is 1.6 times the tank loss before injection} 20 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=M6 W=100 L=0.15 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=100, own well on the tail: -gm/2 is 1.6 times the tank loss before injection"}
C {devices/lab_pin.sym} 320 570 0 0 {name=l24 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 600 0 0 {name=l25 sig_type=std_logic lab=lop}
C {devices/lab_pin.sym} 320 630 0 0 {name=l26 sig_type=std_logic lab=lon}
C {devices/lab_pin.sym} 320 600 0 0 {name=l27 sig_type=std_logic lab=tail}
T {W=100, own well on the tail: -gm/2 is 1.6 times the tank loss before injection} 320 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=C1 model=cap_mim_m3_1 W=17.68 L=17.68 MF=1 spiceprefix=X comment="17.68: free-running at f_VCO/2 at mid tune, codes 0 and 15"}
C {devices/lab_pin.sym} 600 570 0 0 {name=l28 sig_type=std_logic lab=lop}
C {devices/lab_pin.sym} 600 630 0 0 {name=l29 sig_type=std_logic lab=lon}
T {17.68: free-running at f_VCO/2 at mid tune, codes 0 and 15} 620 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=M7 W=100 L=0.5 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=100 L=0.5: same MOS share as the VCO, so both track the cap corners"}
C {devices/lab_pin.sym} 920 570 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 600 0 0 {name=l31 sig_type=std_logic lab=lop}
C {devices/lab_pin.sym} 920 630 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 600 0 0 {name=l33 sig_type=std_logic lab=vdd}
T {W=100 L=0.5: same MOS share as the VCO, so both track the cap corners} 920 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M8 W=100 L=0.5 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="matches M7"}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l35 sig_type=std_logic lab=lon}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l37 sig_type=std_logic lab=vdd}
T {matches M7} 1220 645 0 0 0.15 0.15 {}
T {BAND CAPACITORS, COPY OF THE VCO BANK} 0 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1050 0 0 {name=C10 model=cap_mim_m3_1 W=4.25 L=4.25 MF=1 spiceprefix=X comment="4.25: same unit as the VCO bank"}
C {devices/lab_pin.sym} 0 1020 0 0 {name=l38 sig_type=std_logic lab=lop}
C {devices/lab_pin.sym} 0 1080 0 0 {name=l39 sig_type=std_logic lab=plate0_p}
T {4.25: same unit as the VCO bank} 20 1095 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1050 0 0 {name=C11 model=cap_mim_m3_1 W=4.25 L=4.25 MF=1 spiceprefix=X comment="matches C10"}
C {devices/lab_pin.sym} 300 1020 0 0 {name=l40 sig_type=std_logic lab=lon}
C {devices/lab_pin.sym} 300 1080 0 0 {name=l41 sig_type=std_logic lab=plate0_n}
T {matches C10} 320 1095 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1050 0 0 {name=M10 W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=10 per unit, as in the VCO bank"}
C {devices/lab_pin.sym} 620 1020 0 0 {name=l42 sig_type=std_logic lab=plate0_p}
C {devices/lab_pin.sym} 580 1050 0 0 {name=l43 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 620 1080 0 0 {name=l44 sig_type=std_logic lab=plate0_n}
C {devices/lab_pin.sym} 620 1050 0 0 {name=l45 sig_type=std_logic lab=vss}
T {W=10 per unit, as in the VCO bank} 620 1095 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 1050 0 0 {name=R10 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1 comment="40k: off plates held at vdd"}
C {devices/lab_pin.sym} 900 1020 0 0 {name=l46 sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 900 1080 0 0 {name=l47 sig_type=std_logic lab=plate0_p}
C {devices/lab_pin.sym} 880 1050 0 0 {name=l48 sig_type=std_logic lab=vss}
T {40k: off plates held at vdd} 920 1095 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1050 0 0 {name=R11 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1 comment="matches R10"}
C {devices/lab_pin.sym} 1200 1020 0 0 {name=l49 sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 1200 1080 0 0 {name=l50 sig_type=std_logic lab=plate0_n}
C {devices/lab_pin.sym} 1180 1050 0 0 {name=l51 sig_type=std_logic lab=vss}
T {matches R10} 1220 1095 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1050 0 0 {name=M11 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="minimum: static gate drive"}
C {devices/lab_pin.sym} 1520 1020 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 1050 0 0 {name=l53 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1520 1080 0 0 {name=l54 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 1520 1050 0 0 {name=l55 sig_type=std_logic lab=vdd}
T {minimum: static gate drive} 1520 1095 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1350 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="minimum: static gate drive"}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l56 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} -20 1350 0 0 {name=l57 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 20 1380 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l59 sig_type=std_logic lab=vss}
T {minimum: static gate drive} 20 1395 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1350 0 0 {name=M13 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="minimum: static plate bias"}
C {devices/lab_pin.sym} 320 1320 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 1350 0 0 {name=l61 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 320 1380 0 0 {name=l62 sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 320 1350 0 0 {name=l63 sig_type=std_logic lab=vdd}
T {minimum: static plate bias} 320 1395 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1350 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="minimum: static plate bias"}
C {devices/lab_pin.sym} 620 1320 0 0 {name=l64 sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 580 1350 0 0 {name=l65 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 620 1380 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1350 0 0 {name=l67 sig_type=std_logic lab=vss}
T {minimum: static plate bias} 620 1395 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1350 0 0 {name=C20 model=cap_mim_m3_1 W=4.25 L=4.25 MF=2 spiceprefix=X comment="4.25: same 2 units as the VCO bank"}
C {devices/lab_pin.sym} 900 1320 0 0 {name=l68 sig_type=std_logic lab=lop}
C {devices/lab_pin.sym} 900 1380 0 0 {name=l69 sig_type=std_logic lab=plate1_p}
T {4.25: same 2 units as the VCO bank} 920 1395 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1350 0 0 {name=C21 model=cap_mim_m3_1 W=4.25 L=4.25 MF=2 spiceprefix=X comment="matches C20"}
C {devices/lab_pin.sym} 1200 1320 0 0 {name=l70 sig_type=std_logic lab=lon}
C {devices/lab_pin.sym} 1200 1380 0 0 {name=l71 sig_type=std_logic lab=plate1_n}
T {matches C20} 1220 1395 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1350 0 0 {name=M20 W=20 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=10 per unit, as in the VCO bank"}
C {devices/lab_pin.sym} 1520 1320 0 0 {name=l72 sig_type=std_logic lab=plate1_p}
C {devices/lab_pin.sym} 1480 1350 0 0 {name=l73 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1520 1380 0 0 {name=l74 sig_type=std_logic lab=plate1_n}
C {devices/lab_pin.sym} 1520 1350 0 0 {name=l75 sig_type=std_logic lab=vss}
T {W=10 per unit, as in the VCO bank} 1520 1395 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 1650 0 0 {name=R20 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1 comment="40k: off plates held at vdd"}
C {devices/lab_pin.sym} 0 1620 0 0 {name=l76 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 0 1680 0 0 {name=l77 sig_type=std_logic lab=plate1_p}
C {devices/lab_pin.sym} -20 1650 0 0 {name=l78 sig_type=std_logic lab=vss}
T {40k: off plates held at vdd} 20 1695 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 1650 0 0 {name=R21 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1 comment="matches R20"}
C {devices/lab_pin.sym} 300 1620 0 0 {name=l79 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 300 1680 0 0 {name=l80 sig_type=std_logic lab=plate1_n}
C {devices/lab_pin.sym} 280 1650 0 0 {name=l81 sig_type=std_logic lab=vss}
T {matches R20} 320 1695 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1650 0 0 {name=M21 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="minimum: static gate drive"}
C {devices/lab_pin.sym} 620 1620 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 1650 0 0 {name=l83 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 620 1680 0 0 {name=l84 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 620 1650 0 0 {name=l85 sig_type=std_logic lab=vdd}
T {minimum: static gate drive} 620 1695 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1650 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="minimum: static gate drive"}
C {devices/lab_pin.sym} 920 1620 0 0 {name=l86 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 880 1650 0 0 {name=l87 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 920 1680 0 0 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1650 0 0 {name=l89 sig_type=std_logic lab=vss}
T {minimum: static gate drive} 920 1695 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1650 0 0 {name=M23 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="minimum: static plate bias"}
C {devices/lab_pin.sym} 1220 1620 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 1650 0 0 {name=l91 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1220 1680 0 0 {name=l92 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 1220 1650 0 0 {name=l93 sig_type=std_logic lab=vdd}
T {minimum: static plate bias} 1220 1695 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1650 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="minimum: static plate bias"}
C {devices/lab_pin.sym} 1520 1620 0 0 {name=l94 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 1480 1650 0 0 {name=l95 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1520 1680 0 0 {name=l96 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 1650 0 0 {name=l97 sig_type=std_logic lab=vss}
T {minimum: static plate bias} 1520 1695 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1950 0 0 {name=C30 model=cap_mim_m3_1 W=4.25 L=4.25 MF=4 spiceprefix=X comment="4.25: same 4 units as the VCO bank"}
C {devices/lab_pin.sym} 0 1920 0 0 {name=l98 sig_type=std_logic lab=lop}
C {devices/lab_pin.sym} 0 1980 0 0 {name=l99 sig_type=std_logic lab=plate2_p}
T {4.25: same 4 units as the VCO bank} 20 1995 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1950 0 0 {name=C31 model=cap_mim_m3_1 W=4.25 L=4.25 MF=4 spiceprefix=X comment="matches C30"}
C {devices/lab_pin.sym} 300 1920 0 0 {name=l100 sig_type=std_logic lab=lon}
C {devices/lab_pin.sym} 300 1980 0 0 {name=l101 sig_type=std_logic lab=plate2_n}
T {matches C30} 320 1995 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1950 0 0 {name=M30 W=40 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=10 per unit, as in the VCO bank"}
C {devices/lab_pin.sym} 620 1920 0 0 {name=l102 sig_type=std_logic lab=plate2_p}
C {devices/lab_pin.sym} 580 1950 0 0 {name=l103 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 620 1980 0 0 {name=l104 sig_type=std_logic lab=plate2_n}
C {devices/lab_pin.sym} 620 1950 0 0 {name=l105 sig_type=std_logic lab=vss}
T {W=10 per unit, as in the VCO bank} 620 1995 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 1950 0 0 {name=R30 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1 comment="40k: off plates held at vdd"}
C {devices/lab_pin.sym} 900 1920 0 0 {name=l106 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 900 1980 0 0 {name=l107 sig_type=std_logic lab=plate2_p}
C {devices/lab_pin.sym} 880 1950 0 0 {name=l108 sig_type=std_logic lab=vss}
T {40k: off plates held at vdd} 920 1995 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1950 0 0 {name=R31 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1 comment="matches R30"}
C {devices/lab_pin.sym} 1200 1920 0 0 {name=l109 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 1200 1980 0 0 {name=l110 sig_type=std_logic lab=plate2_n}
C {devices/lab_pin.sym} 1180 1950 0 0 {name=l111 sig_type=std_logic lab=vss}
T {matches R30} 1220 1995 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1950 0 0 {name=M31 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="minimum: static gate drive"}
C {devices/lab_pin.sym} 1520 1920 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 1950 0 0 {name=l113 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1520 1980 0 0 {name=l114 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1520 1950 0 0 {name=l115 sig_type=std_logic lab=vdd}
T {minimum: static gate drive} 1520 1995 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2250 0 0 {name=M32 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="minimum: static gate drive"}
C {devices/lab_pin.sym} 20 2220 0 0 {name=l116 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} -20 2250 0 0 {name=l117 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 20 2280 0 0 {name=l118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2250 0 0 {name=l119 sig_type=std_logic lab=vss}
T {minimum: static gate drive} 20 2295 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2250 0 0 {name=M33 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="minimum: static plate bias"}
C {devices/lab_pin.sym} 320 2220 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 2250 0 0 {name=l121 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 320 2280 0 0 {name=l122 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 320 2250 0 0 {name=l123 sig_type=std_logic lab=vdd}
T {minimum: static plate bias} 320 2295 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2250 0 0 {name=M34 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="minimum: static plate bias"}
C {devices/lab_pin.sym} 620 2220 0 0 {name=l124 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 580 2250 0 0 {name=l125 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 620 2280 0 0 {name=l126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 2250 0 0 {name=l127 sig_type=std_logic lab=vss}
T {minimum: static plate bias} 620 2295 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2250 0 0 {name=C40 model=cap_mim_m3_1 W=4.25 L=4.25 MF=8 spiceprefix=X comment="4.25: same 8 units as the VCO bank"}
C {devices/lab_pin.sym} 900 2220 0 0 {name=l128 sig_type=std_logic lab=lop}
C {devices/lab_pin.sym} 900 2280 0 0 {name=l129 sig_type=std_logic lab=plate3_p}
T {4.25: same 8 units as the VCO bank} 920 2295 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2250 0 0 {name=C41 model=cap_mim_m3_1 W=4.25 L=4.25 MF=8 spiceprefix=X comment="matches C40"}
C {devices/lab_pin.sym} 1200 2220 0 0 {name=l130 sig_type=std_logic lab=lon}
C {devices/lab_pin.sym} 1200 2280 0 0 {name=l131 sig_type=std_logic lab=plate3_n}
T {matches C40} 1220 2295 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2250 0 0 {name=M40 W=80 L=0.15 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="W=10 per unit, as in the VCO bank"}
C {devices/lab_pin.sym} 1520 2220 0 0 {name=l132 sig_type=std_logic lab=plate3_p}
C {devices/lab_pin.sym} 1480 2250 0 0 {name=l133 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1520 2280 0 0 {name=l134 sig_type=std_logic lab=plate3_n}
C {devices/lab_pin.sym} 1520 2250 0 0 {name=l135 sig_type=std_logic lab=vss}
T {W=10 per unit, as in the VCO bank} 1520 2295 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 2550 0 0 {name=R40 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1 comment="40k: off plates held at vdd"}
C {devices/lab_pin.sym} 0 2520 0 0 {name=l136 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 0 2580 0 0 {name=l137 sig_type=std_logic lab=plate3_p}
C {devices/lab_pin.sym} -20 2550 0 0 {name=l138 sig_type=std_logic lab=vss}
T {40k: off plates held at vdd} 20 2595 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 2550 0 0 {name=R41 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1 comment="matches R40"}
C {devices/lab_pin.sym} 300 2520 0 0 {name=l139 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 300 2580 0 0 {name=l140 sig_type=std_logic lab=plate3_n}
C {devices/lab_pin.sym} 280 2550 0 0 {name=l141 sig_type=std_logic lab=vss}
T {matches R40} 320 2595 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2550 0 0 {name=M41 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="minimum: static gate drive"}
C {devices/lab_pin.sym} 620 2520 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 2550 0 0 {name=l143 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 620 2580 0 0 {name=l144 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 620 2550 0 0 {name=l145 sig_type=std_logic lab=vdd}
T {minimum: static gate drive} 620 2595 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2550 0 0 {name=M42 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="minimum: static gate drive"}
C {devices/lab_pin.sym} 920 2520 0 0 {name=l146 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 880 2550 0 0 {name=l147 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 920 2580 0 0 {name=l148 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 2550 0 0 {name=l149 sig_type=std_logic lab=vss}
T {minimum: static gate drive} 920 2595 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2550 0 0 {name=M43 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="minimum: static plate bias"}
C {devices/lab_pin.sym} 1220 2520 0 0 {name=l150 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 2550 0 0 {name=l151 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1220 2580 0 0 {name=l152 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 1220 2550 0 0 {name=l153 sig_type=std_logic lab=vdd}
T {minimum: static plate bias} 1220 2595 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2550 0 0 {name=M44 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="minimum: static plate bias"}
C {devices/lab_pin.sym} 1520 2520 0 0 {name=l154 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 1480 2550 0 0 {name=l155 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1520 2580 0 0 {name=l156 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 2550 0 0 {name=l157 sig_type=std_logic lab=vss}
T {minimum: static plate bias} 1520 2595 0 0 0.15 0.15 {}
