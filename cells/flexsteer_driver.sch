v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=M1 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {hvt 0.6 um on vddd, slows as the flop's hvt pull-up that delays q falling does, so a 0 to 1 edge waits as a 1 to 0 edge does} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {input stage} 40 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {second stage, 0.42 over 1.26 um switches low on the slow nqn edge, so cp rises before cn falls} 290 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 100 0 0 {name=M4 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {input stage, 0.84 um, nq rises soon after q falls} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {input stage} 40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 500 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {second stage, so the own flop edge arrives after the other inverted one} 290 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 600 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M9 L=0.15 W=2.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2.6 um with m10 balances the two edge directions at ss} 540 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=M10 L=0.15 W=2.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {qn falling sets the p side} 540 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {q falling clears the p side} 540 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 500 0 0 {name=M13 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {q falling sets the n side} 540 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.84 um, weak hold, so qn falling pulls cn down sooner at ff and low supply} 540 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 700 0 0 {name=M15 L=0.15 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {qn falling clears the n side, 2.2 um brings 0 to 1 in line with 1 to 0 at tt and ff} 540 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=M16 L=0.15 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 850 0 0 0 {name=M17 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {starts the falling gate} 890 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 100 0 0 {name=M18 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {strong, rising gate edge} 890 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1150 0 0 0 {name=M19 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {20 um, fast rise into 16 switch gates, crossing at 0.89 to 0.91 of vdda at ss} 1190 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1150 100 0 0 {name=M20 L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two in series, slow fall for high crossing} 1190 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1150 200 0 0 {name=M21 L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same size, 6 um in two fingers fails the ff model at 85 c} 1190 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 500 0 0 {name=M22 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {starts the falling gate} 890 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 600 0 0 {name=M23 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {strong, rising gate edge} 890 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1150 500 0 0 {name=M24 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {20 um, fast rise into 16 switch gates, crossing at 0.89 to 0.91 of vdda at ss} 1190 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1150 600 0 0 {name=M25 L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two in series, slow fall for high crossing} 1190 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1150 700 0 0 {name=M26 L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same size, 6 um in two fingers fails the ff model at 85 c} 1190 680 0 0 0.2 0.2 {}
T {vdda from here on. the two inverter stages before stay on vddd, because a vddd level into an inverter on vdda skews its two edges and pulls the crossing down when the supplies are apart} 500 -100 0 0 0.2 0.2 {}
T {gp and gn move on the falling flop edge in both directions, qn for 0 to 1 and q for 1 to 0. those two edges come through the same nfet kind in the flop and track over the corners, while the rising edges do not.} 500 -180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=NQN}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDD}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=NQN}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 270 -30 0 0 {name=l9 lab=VDDD}
C {devices/lab_pin.sym} 230 0 0 0 {name=l10 lab=NQN}
C {devices/lab_pin.sym} 270 30 0 0 {name=l11 lab=QND}
C {devices/lab_pin.sym} 270 0 0 0 {name=l12 lab=VDDD}
C {devices/lab_pin.sym} 270 70 0 0 {name=l13 lab=QND}
C {devices/lab_pin.sym} 230 100 0 0 {name=l14 lab=NQN}
C {devices/lab_pin.sym} 270 130 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 270 100 0 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 20 470 0 0 {name=l17 lab=VDDD}
C {devices/lab_pin.sym} -20 500 0 0 {name=l18 lab=INN}
C {devices/lab_pin.sym} 20 530 0 0 {name=l19 lab=NQ}
C {devices/lab_pin.sym} 20 500 0 0 {name=l20 lab=VDDD}
C {devices/lab_pin.sym} 20 570 0 0 {name=l21 lab=NQ}
C {devices/lab_pin.sym} -20 600 0 0 {name=l22 lab=INN}
C {devices/lab_pin.sym} 20 630 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 0 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 270 470 0 0 {name=l25 lab=VDDD}
C {devices/lab_pin.sym} 230 500 0 0 {name=l26 lab=NQ}
C {devices/lab_pin.sym} 270 530 0 0 {name=l27 lab=QD}
C {devices/lab_pin.sym} 270 500 0 0 {name=l28 lab=VDDD}
C {devices/lab_pin.sym} 270 570 0 0 {name=l29 lab=QD}
C {devices/lab_pin.sym} 230 600 0 0 {name=l30 lab=NQ}
C {devices/lab_pin.sym} 270 630 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 270 600 0 0 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l33 lab=VDDA}
C {devices/lab_pin.sym} 480 0 0 0 {name=l34 lab=NQ}
C {devices/lab_pin.sym} 520 30 0 0 {name=l35 lab=RS}
C {devices/lab_pin.sym} 520 0 0 0 {name=l36 lab=VDDA}
C {devices/lab_pin.sym} 520 70 0 0 {name=l37 lab=RS}
C {devices/lab_pin.sym} 480 100 0 0 {name=l38 lab=QND}
C {devices/lab_pin.sym} 520 130 0 0 {name=l39 lab=CP}
C {devices/lab_pin.sym} 520 100 0 0 {name=l40 lab=VDDA}
C {devices/lab_pin.sym} 520 170 0 0 {name=l41 lab=CP}
C {devices/lab_pin.sym} 480 200 0 0 {name=l42 lab=NQ}
C {devices/lab_pin.sym} 520 230 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 520 200 0 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 520 270 0 0 {name=l45 lab=CP}
C {devices/lab_pin.sym} 480 300 0 0 {name=l46 lab=QND}
C {devices/lab_pin.sym} 520 330 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 520 300 0 0 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 520 470 0 0 {name=l49 lab=VDDA}
C {devices/lab_pin.sym} 480 500 0 0 {name=l50 lab=QD}
C {devices/lab_pin.sym} 520 530 0 0 {name=l51 lab=CN}
C {devices/lab_pin.sym} 520 500 0 0 {name=l52 lab=VDDA}
C {devices/lab_pin.sym} 520 570 0 0 {name=l53 lab=VDDA}
C {devices/lab_pin.sym} 480 600 0 0 {name=l54 lab=NQN}
C {devices/lab_pin.sym} 520 630 0 0 {name=l55 lab=CN}
C {devices/lab_pin.sym} 520 600 0 0 {name=l56 lab=VDDA}
C {devices/lab_pin.sym} 520 670 0 0 {name=l57 lab=CN}
C {devices/lab_pin.sym} 480 700 0 0 {name=l58 lab=NQN}
C {devices/lab_pin.sym} 520 730 0 0 {name=l59 lab=AS}
C {devices/lab_pin.sym} 520 700 0 0 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 520 770 0 0 {name=l61 lab=AS}
C {devices/lab_pin.sym} 480 800 0 0 {name=l62 lab=QD}
C {devices/lab_pin.sym} 520 830 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 520 800 0 0 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 870 -30 0 0 {name=l65 lab=VDDA}
C {devices/lab_pin.sym} 830 0 0 0 {name=l66 lab=CP}
C {devices/lab_pin.sym} 870 30 0 0 {name=l67 lab=BP}
C {devices/lab_pin.sym} 870 0 0 0 {name=l68 lab=VDDA}
C {devices/lab_pin.sym} 870 70 0 0 {name=l69 lab=BP}
C {devices/lab_pin.sym} 830 100 0 0 {name=l70 lab=CP}
C {devices/lab_pin.sym} 870 130 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 870 100 0 0 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 1170 -30 0 0 {name=l73 lab=VDDA}
C {devices/lab_pin.sym} 1130 0 0 0 {name=l74 lab=BP}
C {devices/lab_pin.sym} 1170 30 0 0 {name=l75 lab=OUTP}
C {devices/lab_pin.sym} 1170 0 0 0 {name=l76 lab=VDDA}
C {devices/lab_pin.sym} 1170 70 0 0 {name=l77 lab=OUTP}
C {devices/lab_pin.sym} 1130 100 0 0 {name=l78 lab=BP}
C {devices/lab_pin.sym} 1170 130 0 0 {name=l79 lab=XP}
C {devices/lab_pin.sym} 1170 100 0 0 {name=l80 lab=VSS}
C {devices/lab_pin.sym} 1170 170 0 0 {name=l81 lab=XP}
C {devices/lab_pin.sym} 1130 200 0 0 {name=l82 lab=BP}
C {devices/lab_pin.sym} 1170 230 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1170 200 0 0 {name=l84 lab=VSS}
C {devices/lab_pin.sym} 870 470 0 0 {name=l85 lab=VDDA}
C {devices/lab_pin.sym} 830 500 0 0 {name=l86 lab=CN}
C {devices/lab_pin.sym} 870 530 0 0 {name=l87 lab=BN}
C {devices/lab_pin.sym} 870 500 0 0 {name=l88 lab=VDDA}
C {devices/lab_pin.sym} 870 570 0 0 {name=l89 lab=BN}
C {devices/lab_pin.sym} 830 600 0 0 {name=l90 lab=CN}
C {devices/lab_pin.sym} 870 630 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 870 600 0 0 {name=l92 lab=VSS}
C {devices/lab_pin.sym} 1170 470 0 0 {name=l93 lab=VDDA}
C {devices/lab_pin.sym} 1130 500 0 0 {name=l94 lab=BN}
C {devices/lab_pin.sym} 1170 530 0 0 {name=l95 lab=OUTN}
C {devices/lab_pin.sym} 1170 500 0 0 {name=l96 lab=VDDA}
C {devices/lab_pin.sym} 1170 570 0 0 {name=l97 lab=OUTN}
C {devices/lab_pin.sym} 1130 600 0 0 {name=l98 lab=BN}
C {devices/lab_pin.sym} 1170 630 0 0 {name=l99 lab=XN}
C {devices/lab_pin.sym} 1170 600 0 0 {name=l100 lab=VSS}
C {devices/lab_pin.sym} 1170 670 0 0 {name=l101 lab=XN}
C {devices/lab_pin.sym} 1130 700 0 0 {name=l102 lab=BN}
C {devices/lab_pin.sym} 1170 730 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 1170 700 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1450 700 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum size, it only holds xn at vss while outn is high, so every falling edge of outn starts from one state} 1490 680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1470 670 0 0 {name=l105 lab=XN}
C {devices/lab_pin.sym} 1430 700 0 0 {name=l106 lab=CN}
C {devices/lab_pin.sym} 1470 730 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1470 700 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1450 200 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum size, holds xp at vss while outp is high, as m27 does for xn} 1490 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1470 170 0 0 {name=l109 lab=XP}
C {devices/lab_pin.sym} 1430 200 0 0 {name=l110 lab=CP}
C {devices/lab_pin.sym} 1470 230 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1470 200 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 900 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum size, holds as at vss while q is low, so cn falls from one state after reset and in use} 540 880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 870 0 0 {name=l113 lab=AS}
C {devices/lab_pin.sym} 480 900 0 0 {name=l114 lab=NQ}
C {devices/lab_pin.sym} 520 930 0 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 520 900 0 0 {name=l116 lab=VSS}
C {devices/iopin.sym} -300 -180 0 0 {name=p1 lab=INP}
C {devices/iopin.sym} -300 -160 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} -300 -140 0 0 {name=p3 lab=OUTP}
C {devices/iopin.sym} -300 -120 0 0 {name=p4 lab=OUTN}
C {devices/iopin.sym} -300 -100 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} -300 -80 0 0 {name=p6 lab=VDDD}
C {devices/iopin.sym} -300 -60 0 0 {name=p7 lab=VSS}
