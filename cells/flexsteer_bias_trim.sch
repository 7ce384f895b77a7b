v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 820 -410 820 -390 {}
N 820 -330 820 -295 {lab=NPD}
N 820 -295 820 -260 {lab=NPD}
N 820 -295 860 -295 {lab=NPD}
N 820 -200 820 -160 {lab=VPSET}
N 820 -160 820 -130 {lab=VPSET}
N 820 -160 900 -160 {lab=VPSET}
N 740 -360 780 -360 {}
N 740 -230 780 -230 {}
N 740 -100 780 -100 {}
N 820 -360 860 -360 {}
N 820 -230 860 -230 {}
N 820 -100 860 -100 {}
N -60 0 -20 0 {}
N 20 0 60 0 {}
N 20 -60 20 -30 {lab=IREF}
N -100 -60 20 -60 {lab=IREF}
N -100 -60 -100 40 {lab=IREF}
N 20 -90 20 -60 {}
N -20 40 -20 120 {lab=IREF}
N 20 120 50 120 {}
N 20 30 20 60 {lab=ND}
N 20 60 20 90 {lab=ND}
N 20 60 60 60 {lab=ND}
N 20 150 20 210 {lab=SD}
N 20 210 20 270 {lab=SD}
N 20 210 60 210 {lab=SD}
N -60 300 -20 300 {}
N 20 300 50 300 {}
N 20 330 20 380 {lab=VSS}
N 280 40 280 120 {lab=IREF}
N 320 120 350 120 {}
N 320 0 320 90 {lab=NL}
N 320 150 320 210 {lab=SF}
N 320 210 320 270 {lab=SF}
N 320 210 360 210 {lab=SF}
N 240 300 280 300 {}
N 320 300 350 300 {}
N 320 330 320 380 {lab=VSS}
N 480 40 480 120 {lab=IREF}
N 520 120 550 120 {}
N 520 0 520 90 {lab=NL}
N 520 150 520 210 {lab=ST0}
N 520 210 520 270 {lab=ST0}
N 520 210 560 210 {lab=ST0}
N 440 300 480 300 {}
N 520 300 550 300 {}
N 520 330 520 380 {lab=VSS}
N 680 40 680 120 {lab=IREF}
N 720 120 750 120 {}
N 720 0 720 90 {lab=NL}
N 720 150 720 210 {lab=ST1}
N 720 210 720 270 {lab=ST1}
N 720 210 760 210 {lab=ST1}
N 640 300 680 300 {}
N 720 300 750 300 {}
N 720 330 720 380 {lab=VSS}
N 880 40 880 120 {lab=IREF}
N 920 120 950 120 {}
N 920 0 920 90 {lab=NL}
N 920 150 920 210 {lab=ST2}
N 920 210 920 270 {lab=ST2}
N 920 210 960 210 {lab=ST2}
N 840 300 880 300 {}
N 920 300 950 300 {}
N 920 330 920 380 {lab=VSS}
N 1080 40 1080 120 {lab=IREF}
N 1120 120 1150 120 {}
N 1120 0 1120 90 {lab=NL}
N 1120 150 1120 210 {lab=ST3}
N 1120 210 1120 270 {lab=ST3}
N 1120 210 1160 210 {lab=ST3}
N 1040 300 1080 300 {}
N 1120 300 1150 300 {}
N 1120 330 1120 380 {lab=VSS}
N 1280 40 1280 120 {lab=IREF}
N 1320 120 1350 120 {}
N 1320 0 1320 90 {lab=NL}
N 1320 150 1320 210 {lab=ST4}
N 1320 210 1320 270 {lab=ST4}
N 1320 210 1360 210 {lab=ST4}
N 1240 300 1280 300 {}
N 1320 300 1350 300 {}
N 1320 330 1320 380 {lab=VSS}
N -100 40 -20 40 {lab=IREF}
N -20 40 280 40 {lab=IREF}
N 280 40 480 40 {lab=IREF}
N 480 40 680 40 {lab=IREF}
N 680 40 880 40 {lab=IREF}
N 880 40 1080 40 {lab=IREF}
N 1080 40 1280 40 {lab=IREF}
N 820 -70 820 0 {lab=NL}
N 320 0 520 0 {lab=NL}
N 520 0 720 0 {lab=NL}
N 720 0 820 0 {lab=NL}
N 820 0 920 0 {lab=NL}
N 920 0 1120 0 {lab=NL}
N 1120 0 1320 0 {lab=NL}
N 1320 0 1360 0 {lab=NL}
N 20 380 320 380 {lab=VSS}
N 320 380 520 380 {lab=VSS}
N 520 380 720 380 {lab=VSS}
N 720 380 920 380 {lab=VSS}
N 920 380 1120 380 {lab=VSS}
N 1120 380 1320 380 {lab=VSS}
C {devices/iopin.sym} -500 -500 0 0 {name=p1 lab=TRIM0}
C {devices/iopin.sym} -500 -480 0 0 {name=p2 lab=TRIM1}
C {devices/iopin.sym} -500 -460 0 0 {name=p3 lab=TRIM2}
C {devices/iopin.sym} -500 -440 0 0 {name=p4 lab=TRIM3}
C {devices/iopin.sym} -500 -420 0 0 {name=p5 lab=TRIM4}
C {devices/iopin.sym} -500 -400 0 0 {name=p6 lab=IREF}
C {devices/iopin.sym} -500 -380 0 0 {name=p7 lab=NS}
C {devices/iopin.sym} -500 -360 0 0 {name=p8 lab=VPSET}
C {devices/iopin.sym} -500 -340 0 0 {name=p9 lab=VPC}
C {devices/iopin.sym} -500 -320 0 0 {name=p10 lab=VDDA}
C {devices/iopin.sym} -500 -300 0 0 {name=p11 lab=VDDD}
C {devices/iopin.sym} -500 -280 0 0 {name=p12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -360 0 0 {name=MPD L=7 W=700 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {i_set source: 4900 um2, l 7 as mpf, mpc and mps} 840 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -230 0 0 {name=MPDC L=2 W=160 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {cascode: holds mpd at the 0.2 V vsd of mpf} 840 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MCN L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode: ns sets the mirror drains} 840 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -410 0 0 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} 860 -295 0 1 {name=l2 lab=NPD}
C {devices/lab_pin.sym} 900 -160 0 1 {name=l3 lab=VPSET}
C {devices/lab_pin.sym} 740 -360 0 0 {name=l4 lab=VPSET}
C {devices/lab_pin.sym} 740 -230 0 0 {name=l5 lab=VPC}
C {devices/lab_pin.sym} 740 -100 0 0 {name=l6 lab=NS}
C {devices/lab_pin.sym} 860 -360 0 1 {name=l7 lab=VDDA}
C {devices/lab_pin.sym} 860 -230 0 1 {name=l8 lab=VDDA}
C {devices/lab_pin.sym} 860 -100 0 1 {name=l9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MCD L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode: matches mcn} 40 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -60 0 0 0 {name=l10 lab=NS}
C {devices/lab_pin.sym} 60 0 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l12 lab=IREF}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MD[82:0] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {diode: 83 units of w 2 l 2} 40 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 50 120 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 60 60 0 1 {name=l14 lab=ND}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MSD L=0.15 W=83 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 210 0 1 {name=l15 lab=SD}
C {devices/lab_pin.sym} -60 300 0 0 {name=l16 lab=VDDD}
C {devices/lab_pin.sym} 50 300 0 1 {name=l17 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=MF[66:0] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fixed: 67 units} 340 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 350 120 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MSF L=0.15 W=67 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 210 0 1 {name=l19 lab=SF}
C {devices/lab_pin.sym} 240 300 0 0 {name=l20 lab=VDDD}
C {devices/lab_pin.sym} 350 300 0 1 {name=l21 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 120 0 0 {name=MT0 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {trim bit 0: 1 unit} 540 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 550 120 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MST0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 210 0 1 {name=l23 lab=ST0}
C {devices/lab_pin.sym} 440 300 0 0 {name=l24 lab=TRIM0}
C {devices/lab_pin.sym} 550 300 0 1 {name=l25 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 120 0 0 {name=MT1[1:0] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit 1: 2} 740 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 750 120 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=MST1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 210 0 1 {name=l27 lab=ST1}
C {devices/lab_pin.sym} 640 300 0 0 {name=l28 lab=TRIM1}
C {devices/lab_pin.sym} 750 300 0 1 {name=l29 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 120 0 0 {name=MT2[3:0] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit 2: 4} 940 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 950 120 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MST2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 210 0 1 {name=l31 lab=ST2}
C {devices/lab_pin.sym} 840 300 0 0 {name=l32 lab=TRIM2}
C {devices/lab_pin.sym} 950 300 0 1 {name=l33 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 120 0 0 {name=MT3[7:0] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit 3: 8} 1140 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1150 120 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=MST3 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 210 0 1 {name=l35 lab=ST3}
C {devices/lab_pin.sym} 1040 300 0 0 {name=l36 lab=TRIM3}
C {devices/lab_pin.sym} 1150 300 0 1 {name=l37 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 120 0 0 {name=MT4[15:0] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit 4: 16} 1340 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1350 120 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=MST4 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 210 0 1 {name=l39 lab=ST4}
C {devices/lab_pin.sym} 1240 300 0 0 {name=l40 lab=TRIM4}
C {devices/lab_pin.sym} 1350 300 0 1 {name=l41 lab=VSS}
T {switches: w scaled with the units behind them, so every unit sees the same drop} 20 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1360 0 0 1 {name=l42 lab=NL}
C {devices/lab_pin.sym} 20 380 0 0 {name=l43 lab=VSS}
