v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p_outp lab=outp}
C {devices/iopin.sym} -400 40 0 0 {name=p_outn lab=outn}
C {devices/ipin.sym} -400 80 0 0 {name=p_vctl lab=vctl}
T {MOS VARACTORS} -200 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 0 0 0 {name=M1 W=170 L=0.18 nf=34 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=170: span 3.2 band steps at tt, 2.6 at slow"}
C {devices/lab_pin.sym} -80 30 0 0 {name=l1 lab=vctl}
C {devices/lab_pin.sym} -120 0 0 0 {name=l2 lab=outp}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l3 lab=vctl}
C {devices/lab_pin.sym} -80 0 0 0 {name=l4 lab=vctl}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=M2 W=170 L=0.18 nf=34 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="W=170: matches M1"}
C {devices/lab_pin.sym} 120 30 0 0 {name=l5 lab=vctl}
C {devices/lab_pin.sym} 80 0 0 0 {name=l6 lab=outn}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l7 lab=vctl}
C {devices/lab_pin.sym} 120 0 0 0 {name=l8 lab=vctl}
T {M1, M2: W=170 nf=34 L=0.18, 5 um fingers.} -140 60 0 0 0.15 0.15 {}
T {Span 3.2 band steps at tt and 2.6 at slow.} -140 80 0 0 0.15 0.15 {}
T {Gate on the tank, well and diffusions on vctl.} -140 100 0 0 0.15 0.15 {}
