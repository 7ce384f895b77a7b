v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2a L=20 W=15.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {m2 piece: 3 x 306 um2 for 0.11 mV sigma, l 20 for 0.38 V vov_eff at ss} 40 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=D2}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VA}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2b L=20 W=15.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {m2 piece: same as m2a} 340 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=D2}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=VA}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2c L=20 W=15.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {m2 piece: same as m2a} 640 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=D2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=VA}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Mc L=3 W=150 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mc: 450 um2 for 0.16 mV sigma, w/l 50 keeps 1.5 uA in weak inversion, six fingers as drawn} 940 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=VA}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=VA}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=VR1}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Mp L=20 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {mp: 160 um2, 0.26 % ip sigma at tt, w 8 avoids the ff bin at w 7} 1240 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=VDDA}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=VR2}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=VA}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=Mcas L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode: 0.11 V vdsat at ss, l 0.5 for rout, two fingers as drawn} 1540 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=OUT}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=VCAS}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=D2}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=VSS}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=OUT}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=VA}
C {devices/iopin.sym} -400 -160 0 0 {name=p3 lab=VR1}
C {devices/iopin.sym} -400 -140 0 0 {name=p4 lab=VR2}
C {devices/iopin.sym} -400 -120 0 0 {name=p5 lab=VCAS}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=VDDA}
C {devices/iopin.sym} -400 -80 0 0 {name=p7 lab=VSS}
