v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {input stage, same few ff on q and qn} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {input stage, same few ff on q and qn} 40 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M3 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {strong, early side pulls the other up} 340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak, input stage overrides it} 340 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M5 L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {strong, speeds the late 1 to 0 edge} 640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M6 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak, delays the early 0 to 1 edge} 640 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M7 L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {fast rise into 16 switch gates} 940 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M8 L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two in series, slow fall for high crossing} 940 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M9 L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same size, 6 um in two fingers fails the ff model at 85 c} 940 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M10 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {input stage, same few ff on q and qn} 40 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {input stage, same few ff on q and qn} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=M12 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {strong, early side pulls the other up} 340 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak, input stage overrides it} 340 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 400 0 0 {name=M14 L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {hvt, tracks the flop's slow qn rise} 640 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M15 L=0.15 W=2.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {strong, speeds the late 1 to 0 edge} 640 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=M16 L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {fast rise into 16 switch gates} 940 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=M17 L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two in series, slow fall for high crossing} 940 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M18 L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same size, 6 um in two fingers fails the ff model at 85 c} 940 580 0 0 0.2 0.2 {}
T {the middle stages are skewed on purpose. qn of the flop rises late, so the 1 to 0 path is made faster and the 0 to 1 path slower. the hvt device makes the correction grow at cold ss like the flop's own hvt pull-up.} 560 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=AP}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDD}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=AP}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l9 lab=VDDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=AP}
C {devices/lab_pin.sym} 320 30 0 0 {name=l11 lab=AN}
C {devices/lab_pin.sym} 320 0 0 0 {name=l12 lab=VDDD}
C {devices/lab_pin.sym} 320 70 0 0 {name=l13 lab=AN}
C {devices/lab_pin.sym} 280 100 0 0 {name=l14 lab=AP}
C {devices/lab_pin.sym} 320 130 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 320 100 0 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l17 lab=VDDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l18 lab=AP}
C {devices/lab_pin.sym} 620 30 0 0 {name=l19 lab=BP}
C {devices/lab_pin.sym} 620 0 0 0 {name=l20 lab=VDDD}
C {devices/lab_pin.sym} 620 70 0 0 {name=l21 lab=BP}
C {devices/lab_pin.sym} 580 100 0 0 {name=l22 lab=AP}
C {devices/lab_pin.sym} 620 130 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 620 100 0 0 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l25 lab=VDDD}
C {devices/lab_pin.sym} 880 0 0 0 {name=l26 lab=BP}
C {devices/lab_pin.sym} 920 30 0 0 {name=l27 lab=OUTP}
C {devices/lab_pin.sym} 920 0 0 0 {name=l28 lab=VDDD}
C {devices/lab_pin.sym} 920 70 0 0 {name=l29 lab=OUTP}
C {devices/lab_pin.sym} 880 100 0 0 {name=l30 lab=BP}
C {devices/lab_pin.sym} 920 130 0 0 {name=l31 lab=XP}
C {devices/lab_pin.sym} 920 100 0 0 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 920 170 0 0 {name=l33 lab=XP}
C {devices/lab_pin.sym} 880 200 0 0 {name=l34 lab=BP}
C {devices/lab_pin.sym} 920 230 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 920 200 0 0 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 20 370 0 0 {name=l37 lab=VDDD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l38 lab=INN}
C {devices/lab_pin.sym} 20 430 0 0 {name=l39 lab=AN}
C {devices/lab_pin.sym} 20 400 0 0 {name=l40 lab=VDDD}
C {devices/lab_pin.sym} 20 470 0 0 {name=l41 lab=AN}
C {devices/lab_pin.sym} -20 500 0 0 {name=l42 lab=INN}
C {devices/lab_pin.sym} 20 530 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 20 500 0 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 320 370 0 0 {name=l45 lab=VDDD}
C {devices/lab_pin.sym} 280 400 0 0 {name=l46 lab=AN}
C {devices/lab_pin.sym} 320 430 0 0 {name=l47 lab=AP}
C {devices/lab_pin.sym} 320 400 0 0 {name=l48 lab=VDDD}
C {devices/lab_pin.sym} 320 470 0 0 {name=l49 lab=AP}
C {devices/lab_pin.sym} 280 500 0 0 {name=l50 lab=AN}
C {devices/lab_pin.sym} 320 530 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 320 500 0 0 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 620 370 0 0 {name=l53 lab=VDDD}
C {devices/lab_pin.sym} 580 400 0 0 {name=l54 lab=AN}
C {devices/lab_pin.sym} 620 430 0 0 {name=l55 lab=BN}
C {devices/lab_pin.sym} 620 400 0 0 {name=l56 lab=VDDD}
C {devices/lab_pin.sym} 620 470 0 0 {name=l57 lab=BN}
C {devices/lab_pin.sym} 580 500 0 0 {name=l58 lab=AN}
C {devices/lab_pin.sym} 620 530 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 620 500 0 0 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 920 370 0 0 {name=l61 lab=VDDD}
C {devices/lab_pin.sym} 880 400 0 0 {name=l62 lab=BN}
C {devices/lab_pin.sym} 920 430 0 0 {name=l63 lab=OUTN}
C {devices/lab_pin.sym} 920 400 0 0 {name=l64 lab=VDDD}
C {devices/lab_pin.sym} 920 470 0 0 {name=l65 lab=OUTN}
C {devices/lab_pin.sym} 880 500 0 0 {name=l66 lab=BN}
C {devices/lab_pin.sym} 920 530 0 0 {name=l67 lab=XN}
C {devices/lab_pin.sym} 920 500 0 0 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 920 570 0 0 {name=l69 lab=XN}
C {devices/lab_pin.sym} 880 600 0 0 {name=l70 lab=BN}
C {devices/lab_pin.sym} 920 630 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 920 600 0 0 {name=l72 lab=VSS}
C {devices/iopin.sym} -300 -180 0 0 {name=p1 lab=INP}
C {devices/iopin.sym} -300 -160 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} -300 -140 0 0 {name=p3 lab=OUTP}
C {devices/iopin.sym} -300 -120 0 0 {name=p4 lab=OUTN}
C {devices/iopin.sym} -300 -100 0 0 {name=p5 lab=VDDD}
C {devices/iopin.sym} -300 -80 0 0 {name=p6 lab=VSS}
