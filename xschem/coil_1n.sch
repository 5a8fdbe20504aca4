v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1 NH DIFFERENTIAL COIL, Q = 10 AT 4.9 GHZ} -540 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -540 -160 0 1 {name=p_p lab=p}
C {devices/iopin.sym} 540 -160 0 0 {name=p_n lab=n}
C {devices/iopin.sym} 0 180 0 0 {name=p_ct lab=ct}
C {devices/ind.sym} -200 -80 0 0 {name=L1 value=0.5n m=1 comment="0.5 nH: half of 1 nH"}
C {devices/res.sym} -200 40 0 0 {name=R1 value=0.77 m=1 comment="0.77 Ohm: series Q of 20"}
C {devices/res.sym} -400 -20 0 0 {name=R2 value=308 m=1 comment="308 Ohm: parallel Q of 20"}
N -540 -160 -400 -160 {lab=p}
N -400 -160 -200 -160 {lab=p}
N -400 -160 -400 -50 {lab=p}
N -200 -160 -200 -110 {lab=p}
N -200 -50 -200 -20 {lab=sp}
N -200 -20 -200 10 {lab=sp}
C {devices/lab_pin.sym} -200 -20 0 1 {name=l1 sig_type=std_logic lab=sp}
N -400 10 -400 120 {lab=ct}
N -200 70 -200 120 {lab=ct}
N -400 120 -200 120 {lab=ct}
N -200 120 0 120 {lab=ct}
T {0.5 nH: half of 1 nH} -185 -60 0 0 0.15 0.15 {}
T {0.77 Ohm: series Q of 20} -185 60 0 0 0.15 0.15 {}
T {308 Ohm: parallel Q of 20} -385 0 0 0 0.15 0.15 {}
C {devices/ind.sym} 200 -80 0 1 {name=L2 value=0.5n m=1 comment="0.5 nH: half of 1 nH"}
C {devices/res.sym} 200 40 0 1 {name=R3 value=0.77 m=1 comment="0.77 Ohm: series Q of 20"}
C {devices/res.sym} 400 -20 0 1 {name=R4 value=308 m=1 comment="308 Ohm: parallel Q of 20"}
N 540 -160 400 -160 {lab=n}
N 400 -160 200 -160 {lab=n}
N 400 -160 400 -50 {lab=n}
N 200 -160 200 -110 {lab=n}
N 200 -50 200 -20 {lab=sn}
N 200 -20 200 10 {lab=sn}
C {devices/lab_pin.sym} 200 -20 0 0 {name=l2 sig_type=std_logic lab=sn}
N 400 10 400 120 {lab=ct}
N 200 70 200 120 {lab=ct}
N 400 120 200 120 {lab=ct}
N 200 120 0 120 {lab=ct}
T {0.5 nH: half of 1 nH} 185 -60 0 1 0.15 0.15 {}
T {0.77 Ohm: series Q of 20} 185 60 0 1 0.15 0.15 {}
T {308 Ohm: parallel Q of 20} 385 0 0 1 0.15 0.15 {}
N 0 120 0 180 {lab=ct}
