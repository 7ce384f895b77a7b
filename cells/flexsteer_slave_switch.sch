v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=2.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {m1: 2.75 um, bit 2 at 2.8 ua/um keeps its sub-units 21 mv over vdsat at ss, 85 c, 1.62 v, code 24; wider adds glitch at ff} 40 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=OUTP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=GP}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=S}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 0 0 0 {name=M2 L=0.15 W=2.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {m2: same as m1} 280 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 lab=OUTN}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=GN}
C {devices/lab_pin.sym} 260 30 0 0 {name=l7 lab=S}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 lab=VSS}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=S}
C {devices/iopin.sym} -200 -80 0 0 {name=p2 lab=GP}
C {devices/iopin.sym} -200 -60 0 0 {name=p3 lab=GN}
C {devices/iopin.sym} -200 -40 0 0 {name=p4 lab=OUTP}
C {devices/iopin.sym} -200 -20 0 0 {name=p5 lab=OUTN}
C {devices/iopin.sym} -200 0 0 0 {name=p6 lab=VSS}
