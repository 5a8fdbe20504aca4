v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {4 NH DIFFERENTIAL COIL, Q = 10 AT 2.45 GHZ} -540 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -540 -160 0 1 {name=p0 lab=p}
C {devices/iopin.sym} 540 -160 0 0 {name=p1 lab=n}
C {devices/iopin.sym} 0 180 0 0 {name=p2 lab=ct}
C {devices/ind.sym} -200 -80 0 0 {name=L1 value=2n m=1 comment="half of 4 nH"}
C {devices/res.sym} -200 40 0 0 {name=R1 value=1.54 m=1 comment="series loss, Q = 20 at 2.45 GHz"}
C {devices/res.sym} -400 -20 0 0 {name=R2 value=616 m=1 comment="parallel loss, Q = 20 at 2.45 GHz"}
N -540 -160 -400 -160 {lab=p}
N -400 -160 -200 -160 {lab=p}
N -400 -160 -400 -50 {lab=p}
N -200 -160 -200 -110 {lab=p}
N -200 -50 -200 -20 {lab=p_loss}
N -200 -20 -200 10 {lab=p_loss}
C {devices/lab_pin.sym} -200 -20 0 1 {name=l1 sig_type=std_logic lab=p_loss}
N -400 10 -400 120 {lab=ct}
N -200 70 -200 120 {lab=ct}
N -400 120 -200 120 {lab=ct}
N -200 120 0 120 {lab=ct}
T {half of 4 nH} -185 -60 0 0 0.15 0.15 {}
T {series loss, Q = 20 at 2.45 GHz} -185 60 0 0 0.15 0.15 {}
T {parallel loss, Q = 20 at 2.45 GHz} -385 0 0 0 0.15 0.15 {}
C {devices/ind.sym} 200 -80 0 1 {name=L2 value=2n m=1 comment="half of 4 nH"}
C {devices/res.sym} 200 40 0 1 {name=R3 value=1.54 m=1 comment="series loss, Q = 20 at 2.45 GHz"}
C {devices/res.sym} 400 -20 0 1 {name=R4 value=616 m=1 comment="parallel loss, Q = 20 at 2.45 GHz"}
N 540 -160 400 -160 {lab=n}
N 400 -160 200 -160 {lab=n}
N 400 -160 400 -50 {lab=n}
N 200 -160 200 -110 {lab=n}
N 200 -50 200 -20 {lab=n_loss}
N 200 -20 200 10 {lab=n_loss}
C {devices/lab_pin.sym} 200 -20 0 0 {name=l2 sig_type=std_logic lab=n_loss}
N 400 10 400 120 {lab=ct}
N 200 70 200 120 {lab=ct}
N 400 120 200 120 {lab=ct}
N 200 120 0 120 {lab=ct}
T {half of 4 nH} 185 -60 0 1 0.15 0.15 {}
T {series loss, Q = 20 at 2.45 GHz} 185 60 0 1 0.15 0.15 {}
T {parallel loss, Q = 20 at 2.45 GHz} 385 0 0 1 0.15 0.15 {}
N 0 120 0 180 {lab=ct}
