v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {m1: 32 um2 for 0.59 mV sigma, under 0.8 % of i_lsb} 40 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=OUT}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VSLV}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=IN}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=OUT}
C {devices/iopin.sym} -200 -80 0 0 {name=p2 lab=IN}
C {devices/iopin.sym} -200 -60 0 0 {name=p3 lab=VSLV}
C {devices/iopin.sym} -200 -40 0 0 {name=p4 lab=VSS}
