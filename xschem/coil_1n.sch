v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p_p lab=p}
C {devices/iopin.sym} -400 40 0 0 {name=p_n lab=n}
C {devices/iopin.sym} -400 80 0 0 {name=p_ct lab=ct}
T {HALF P} -200 -150 0 0 0.3 0.3 {}
C {devices/ind.sym} -100 0 0 0 {name=L1 value=0.5n m=1 comment="0.5 nH: half of 1 nH"}
C {devices/lab_pin.sym} -100 -30 0 0 {name=l1 lab=p}
C {devices/lab_pin.sym} -100 30 0 0 {name=l2 lab=sp}
C {devices/res.sym} 0 0 0 0 {name=R1 value=0.77 m=1 comment="0.77 Ohm: series Q of 20"}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l3 lab=sp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l4 lab=ct}
C {devices/res.sym} 100 0 0 0 {name=R2 value=308 m=1 comment="308 Ohm: parallel Q of 20"}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l5 lab=p}
C {devices/lab_pin.sym} 100 30 0 0 {name=l6 lab=ct}
T {HALF N} -200 150 0 0 0.3 0.3 {}
C {devices/ind.sym} -100 300 0 0 {name=L2 value=0.5n m=1 comment="0.5 nH: half of 1 nH"}
C {devices/lab_pin.sym} -100 270 0 0 {name=l7 lab=n}
C {devices/lab_pin.sym} -100 330 0 0 {name=l8 lab=sn}
C {devices/res.sym} 0 300 0 0 {name=R3 value=0.77 m=1 comment="0.77 Ohm: series Q of 20"}
C {devices/lab_pin.sym} 0 270 0 0 {name=l9 lab=sn}
C {devices/lab_pin.sym} 0 330 0 0 {name=l10 lab=ct}
C {devices/res.sym} 100 300 0 0 {name=R4 value=308 m=1 comment="308 Ohm: parallel Q of 20"}
C {devices/lab_pin.sym} 100 270 0 0 {name=l11 lab=n}
C {devices/lab_pin.sym} 100 330 0 0 {name=l12 lab=ct}
