v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MOS VARACTORS} -320 -110 0 0 0.3 0.3 {}
C {devices/iopin.sym} -320 0 0 1 {name=p_outp lab=outp}
C {devices/iopin.sym} 320 0 0 0 {name=p_outn lab=outn}
C {devices/ipin.sym} -320 80 0 0 {name=p_vctl lab=vctl}
C {sky130_fd_pr/pfet_01v8.sym} -160 0 0 0 {name=M1 W=170 L=0.18 nf=34 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=170: span 3.2 band steps at tt, 2.6 at slow"}
N -320 0 -180 0 {lab=outp}
N -140 -30 -140 0 {lab=vctl}
N -140 0 -140 30 {lab=vctl}
N -140 30 -140 80 {lab=vctl}
C {sky130_fd_pr/pfet_01v8.sym} 160 0 0 1 {name=M2 W=170 L=0.18 nf=34 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=170: matches M1"}
N 320 0 180 0 {lab=outn}
N 140 -30 140 0 {lab=vctl}
N 140 0 140 30 {lab=vctl}
N 140 30 140 80 {lab=vctl}
N -320 80 -140 80 {lab=vctl}
N -140 80 140 80 {lab=vctl}
T {W=170 nf=34, 5 um fingers:} -130 35 0 0 0.15 0.15 {}
T {span 3.2 band steps at tt, 2.6 at slow} -130 50 0 0 0.15 0.15 {}
T {W=170: matches M1} 130 35 0 1 0.15 0.15 {}
T {Gate on the tank, well and diffusions on vctl} -320 120 0 0 0.15 0.15 {}
