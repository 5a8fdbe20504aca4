v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=p}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=n}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=ct}
T {4 NH DIFFERENTIAL COIL, Q = 10 AT 2.45 GHZ} 0 0 0 0 0.3 0.3 {}
C {devices/ind.sym} 0 150 0 0 {name=L1 value=2n m=1 comment="half of 4 nH"}
C {devices/lab_pin.sym} 0 120 0 0 {name=l1 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 0 180 0 0 {name=l2 sig_type=std_logic lab=p_loss}
T {half of 4 nH} 20 195 0 0 0.15 0.15 {}
C {devices/res.sym} 300 150 0 0 {name=R1 value=1.54 m=1 comment="series loss, Q = 20 at 2.45 GHz"}
C {devices/lab_pin.sym} 300 120 0 0 {name=l3 sig_type=std_logic lab=p_loss}
C {devices/lab_pin.sym} 300 180 0 0 {name=l4 sig_type=std_logic lab=ct}
T {series loss, Q = 20 at 2.45 GHz} 320 195 0 0 0.15 0.15 {}
C {devices/res.sym} 600 150 0 0 {name=R2 value=616 m=1 comment="parallel loss, Q = 20 at 2.45 GHz"}
C {devices/lab_pin.sym} 600 120 0 0 {name=l5 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 600 180 0 0 {name=l6 sig_type=std_logic lab=ct}
T {parallel loss, Q = 20 at 2.45 GHz} 620 195 0 0 0.15 0.15 {}
C {devices/ind.sym} 900 150 0 0 {name=L2 value=2n m=1 comment="half of 4 nH"}
C {devices/lab_pin.sym} 900 120 0 0 {name=l7 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 900 180 0 0 {name=l8 sig_type=std_logic lab=n_loss}
T {half of 4 nH} 920 195 0 0 0.15 0.15 {}
C {devices/res.sym} 1200 150 0 0 {name=R3 value=1.54 m=1 comment="series loss, Q = 20 at 2.45 GHz"}
C {devices/lab_pin.sym} 1200 120 0 0 {name=l9 sig_type=std_logic lab=n_loss}
C {devices/lab_pin.sym} 1200 180 0 0 {name=l10 sig_type=std_logic lab=ct}
T {series loss, Q = 20 at 2.45 GHz} 1220 195 0 0 0.15 0.15 {}
C {devices/res.sym} 1500 150 0 0 {name=R4 value=616 m=1 comment="parallel loss, Q = 20 at 2.45 GHz"}
C {devices/lab_pin.sym} 1500 120 0 0 {name=l11 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1500 180 0 0 {name=l12 sig_type=std_logic lab=ct}
T {parallel loss, Q = 20 at 2.45 GHz} 1520 195 0 0 0.15 0.15 {}
