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
N 820 -70 820 0 {lab=NL}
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
C {devices/lab_pin.sym} 20 -90 0 0 {name=l12 lab=IREF}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MCD L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -30 20 -50 {lab=IREF}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l1 lab=IREF}
N 20 30 20 50 {lab=ND}
C {devices/lab_pin.sym} 20 50 0 1 {name=l2 lab=ND}
N -20 0 -40 0 {lab=NS}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 lab=NS}
N 20 0 50 0 {lab=VSS}
C {devices/lab_pin.sym} 50 0 0 1 {name=l4 lab=VSS}
T {cascode: matches mcn} 60 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MD[131:0] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 170 20 150 {lab=ND}
C {devices/lab_pin.sym} 20 150 0 1 {name=l5 lab=ND}
N 20 230 20 250 {lab=SD}
C {devices/lab_pin.sym} 20 250 0 1 {name=l6 lab=SD}
N -20 200 -40 200 {lab=IREF}
C {devices/lab_pin.sym} -40 200 0 0 {name=l7 lab=IREF}
N 20 200 50 200 {lab=VSS}
C {devices/lab_pin.sym} 50 200 0 1 {name=l8 lab=VSS}
T {diode: 132 fixed units of w 2 l 2} 60 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 380 0 0 {name=MSD L=0.15 W=132 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 350 20 330 {lab=SD}
C {devices/lab_pin.sym} 20 330 0 1 {name=l9 lab=SD}
N 20 410 20 430 {lab=VSS}
C {devices/lab_pin.sym} 20 430 0 1 {name=l10 lab=VSS}
N -20 380 -40 380 {lab=VDDD}
C {devices/lab_pin.sym} -40 380 0 0 {name=l11 lab=VDDD}
N 20 380 50 380 {lab=VSS}
C {devices/lab_pin.sym} 50 380 0 1 {name=l12 lab=VSS}
T {2 fingers, 1 um per unit} 60 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MF[133:0] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 170 320 150 {lab=NL}
C {devices/lab_pin.sym} 320 150 0 1 {name=l13 lab=NL}
N 320 230 320 250 {lab=SF}
C {devices/lab_pin.sym} 320 250 0 1 {name=l14 lab=SF}
N 280 200 260 200 {lab=IREF}
C {devices/lab_pin.sym} 260 200 0 0 {name=l15 lab=IREF}
N 320 200 350 200 {lab=VSS}
C {devices/lab_pin.sym} 350 200 0 1 {name=l16 lab=VSS}
T {output: 134 fixed units} 360 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 380 0 0 {name=MSF L=0.15 W=134 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 350 320 330 {lab=SF}
C {devices/lab_pin.sym} 320 330 0 1 {name=l17 lab=SF}
N 320 410 320 430 {lab=VSS}
C {devices/lab_pin.sym} 320 430 0 1 {name=l18 lab=VSS}
N 280 380 260 380 {lab=VDDD}
C {devices/lab_pin.sym} 260 380 0 0 {name=l19 lab=VDDD}
N 320 380 350 380 {lab=VSS}
C {devices/lab_pin.sym} 350 380 0 1 {name=l20 lab=VSS}
T {2 fingers, 1 um per unit} 360 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MT0 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 170 620 150 {lab=DT0}
C {devices/lab_pin.sym} 620 150 0 1 {name=l21 lab=DT0}
N 620 230 620 250 {lab=ST0}
C {devices/lab_pin.sym} 620 250 0 1 {name=l22 lab=ST0}
N 580 200 560 200 {lab=IREF}
C {devices/lab_pin.sym} 560 200 0 0 {name=l23 lab=IREF}
N 620 200 650 200 {lab=VSS}
C {devices/lab_pin.sym} 650 200 0 1 {name=l24 lab=VSS}
T {steered bit 0: 1 unit} 660 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 380 0 0 {name=MST0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 350 620 330 {lab=ST0}
C {devices/lab_pin.sym} 620 330 0 1 {name=l25 lab=ST0}
N 620 410 620 430 {lab=VSS}
C {devices/lab_pin.sym} 620 430 0 1 {name=l26 lab=VSS}
N 580 380 560 380 {lab=VDDD}
C {devices/lab_pin.sym} 560 380 0 0 {name=l27 lab=VDDD}
N 620 380 650 380 {lab=VSS}
C {devices/lab_pin.sym} 650 380 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 560 0 0 {name=MLT0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 530 620 510 {lab=NL}
C {devices/lab_pin.sym} 620 510 0 1 {name=l29 lab=NL}
N 620 590 620 610 {lab=DT0}
C {devices/lab_pin.sym} 620 610 0 1 {name=l30 lab=DT0}
N 580 560 560 560 {lab=TRIM0}
C {devices/lab_pin.sym} 560 560 0 0 {name=l31 lab=TRIM0}
N 620 560 650 560 {lab=VSS}
C {devices/lab_pin.sym} 650 560 0 1 {name=l32 lab=VSS}
T {to the output: 1 / 0.15 drops a few mV at 6 uA} 660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 740 0 0 {name=MDT0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 710 620 690 {lab=ND}
C {devices/lab_pin.sym} 620 690 0 1 {name=l33 lab=ND}
N 620 770 620 790 {lab=DT0}
C {devices/lab_pin.sym} 620 790 0 1 {name=l34 lab=DT0}
N 580 740 560 740 {lab=TN0}
C {devices/lab_pin.sym} 560 740 0 0 {name=l35 lab=TN0}
N 620 740 650 740 {lab=VSS}
C {devices/lab_pin.sym} 650 740 0 1 {name=l36 lab=VSS}
T {to the diode} 660 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 920 0 0 {name=MIP0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 620 890 620 870 {lab=VDDD}
C {devices/lab_pin.sym} 620 870 0 1 {name=l37 lab=VDDD}
N 620 950 620 970 {lab=TN0}
C {devices/lab_pin.sym} 620 970 0 1 {name=l38 lab=TN0}
N 580 920 560 920 {lab=TRIM0}
C {devices/lab_pin.sym} 560 920 0 0 {name=l39 lab=TRIM0}
N 620 920 650 920 {lab=VDDD}
C {devices/lab_pin.sym} 650 920 0 1 {name=l40 lab=VDDD}
T {complement: small, the trim pins are static} 660 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1100 0 0 {name=MIN0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 1070 620 1050 {lab=TN0}
C {devices/lab_pin.sym} 620 1050 0 1 {name=l41 lab=TN0}
N 620 1130 620 1150 {lab=VSS}
C {devices/lab_pin.sym} 620 1150 0 1 {name=l42 lab=VSS}
N 580 1100 560 1100 {lab=TRIM0}
C {devices/lab_pin.sym} 560 1100 0 0 {name=l43 lab=TRIM0}
N 620 1100 650 1100 {lab=VSS}
C {devices/lab_pin.sym} 650 1100 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MT1[1:0] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 920 170 920 150 {lab=DT1}
C {devices/lab_pin.sym} 920 150 0 1 {name=l45 lab=DT1}
N 920 230 920 250 {lab=ST1}
C {devices/lab_pin.sym} 920 250 0 1 {name=l46 lab=ST1}
N 880 200 860 200 {lab=IREF}
C {devices/lab_pin.sym} 860 200 0 0 {name=l47 lab=IREF}
N 920 200 950 200 {lab=VSS}
C {devices/lab_pin.sym} 950 200 0 1 {name=l48 lab=VSS}
T {steered bit 1: 2 units} 960 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 380 0 0 {name=MST1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 920 350 920 330 {lab=ST1}
C {devices/lab_pin.sym} 920 330 0 1 {name=l49 lab=ST1}
N 920 410 920 430 {lab=VSS}
C {devices/lab_pin.sym} 920 430 0 1 {name=l50 lab=VSS}
N 880 380 860 380 {lab=VDDD}
C {devices/lab_pin.sym} 860 380 0 0 {name=l51 lab=VDDD}
N 920 380 950 380 {lab=VSS}
C {devices/lab_pin.sym} 950 380 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 560 0 0 {name=MLT1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 920 530 920 510 {lab=NL}
C {devices/lab_pin.sym} 920 510 0 1 {name=l53 lab=NL}
N 920 590 920 610 {lab=DT1}
C {devices/lab_pin.sym} 920 610 0 1 {name=l54 lab=DT1}
N 880 560 860 560 {lab=TRIM1}
C {devices/lab_pin.sym} 860 560 0 0 {name=l55 lab=TRIM1}
N 920 560 950 560 {lab=VSS}
C {devices/lab_pin.sym} 950 560 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 740 0 0 {name=MDT1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 920 710 920 690 {lab=ND}
C {devices/lab_pin.sym} 920 690 0 1 {name=l57 lab=ND}
N 920 770 920 790 {lab=DT1}
C {devices/lab_pin.sym} 920 790 0 1 {name=l58 lab=DT1}
N 880 740 860 740 {lab=TN1}
C {devices/lab_pin.sym} 860 740 0 0 {name=l59 lab=TN1}
N 920 740 950 740 {lab=VSS}
C {devices/lab_pin.sym} 950 740 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 920 0 0 {name=MIP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 920 890 920 870 {lab=VDDD}
C {devices/lab_pin.sym} 920 870 0 1 {name=l61 lab=VDDD}
N 920 950 920 970 {lab=TN1}
C {devices/lab_pin.sym} 920 970 0 1 {name=l62 lab=TN1}
N 880 920 860 920 {lab=TRIM1}
C {devices/lab_pin.sym} 860 920 0 0 {name=l63 lab=TRIM1}
N 920 920 950 920 {lab=VDDD}
C {devices/lab_pin.sym} 950 920 0 1 {name=l64 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1100 0 0 {name=MIN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 920 1070 920 1050 {lab=TN1}
C {devices/lab_pin.sym} 920 1050 0 1 {name=l65 lab=TN1}
N 920 1130 920 1150 {lab=VSS}
C {devices/lab_pin.sym} 920 1150 0 1 {name=l66 lab=VSS}
N 880 1100 860 1100 {lab=TRIM1}
C {devices/lab_pin.sym} 860 1100 0 0 {name=l67 lab=TRIM1}
N 920 1100 950 1100 {lab=VSS}
C {devices/lab_pin.sym} 950 1100 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MT2[3:0] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1220 170 1220 150 {lab=DT2}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l69 lab=DT2}
N 1220 230 1220 250 {lab=ST2}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l70 lab=ST2}
N 1180 200 1160 200 {lab=IREF}
C {devices/lab_pin.sym} 1160 200 0 0 {name=l71 lab=IREF}
N 1220 200 1250 200 {lab=VSS}
C {devices/lab_pin.sym} 1250 200 0 1 {name=l72 lab=VSS}
T {steered bit 2: 4 units} 1260 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 380 0 0 {name=MST2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1220 350 1220 330 {lab=ST2}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l73 lab=ST2}
N 1220 410 1220 430 {lab=VSS}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l74 lab=VSS}
N 1180 380 1160 380 {lab=VDDD}
C {devices/lab_pin.sym} 1160 380 0 0 {name=l75 lab=VDDD}
N 1220 380 1250 380 {lab=VSS}
C {devices/lab_pin.sym} 1250 380 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 560 0 0 {name=MLT2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1220 530 1220 510 {lab=NL}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l77 lab=NL}
N 1220 590 1220 610 {lab=DT2}
C {devices/lab_pin.sym} 1220 610 0 1 {name=l78 lab=DT2}
N 1180 560 1160 560 {lab=TRIM2}
C {devices/lab_pin.sym} 1160 560 0 0 {name=l79 lab=TRIM2}
N 1220 560 1250 560 {lab=VSS}
C {devices/lab_pin.sym} 1250 560 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 740 0 0 {name=MDT2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1220 710 1220 690 {lab=ND}
C {devices/lab_pin.sym} 1220 690 0 1 {name=l81 lab=ND}
N 1220 770 1220 790 {lab=DT2}
C {devices/lab_pin.sym} 1220 790 0 1 {name=l82 lab=DT2}
N 1180 740 1160 740 {lab=TN2}
C {devices/lab_pin.sym} 1160 740 0 0 {name=l83 lab=TN2}
N 1220 740 1250 740 {lab=VSS}
C {devices/lab_pin.sym} 1250 740 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 920 0 0 {name=MIP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1220 890 1220 870 {lab=VDDD}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l85 lab=VDDD}
N 1220 950 1220 970 {lab=TN2}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l86 lab=TN2}
N 1180 920 1160 920 {lab=TRIM2}
C {devices/lab_pin.sym} 1160 920 0 0 {name=l87 lab=TRIM2}
N 1220 920 1250 920 {lab=VDDD}
C {devices/lab_pin.sym} 1250 920 0 1 {name=l88 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=MIN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1220 1070 1220 1050 {lab=TN2}
C {devices/lab_pin.sym} 1220 1050 0 1 {name=l89 lab=TN2}
N 1220 1130 1220 1150 {lab=VSS}
C {devices/lab_pin.sym} 1220 1150 0 1 {name=l90 lab=VSS}
N 1180 1100 1160 1100 {lab=TRIM2}
C {devices/lab_pin.sym} 1160 1100 0 0 {name=l91 lab=TRIM2}
N 1220 1100 1250 1100 {lab=VSS}
C {devices/lab_pin.sym} 1250 1100 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MT3[7:0] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1520 170 1520 150 {lab=DT3}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l93 lab=DT3}
N 1520 230 1520 250 {lab=ST3}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l94 lab=ST3}
N 1480 200 1460 200 {lab=IREF}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l95 lab=IREF}
N 1520 200 1550 200 {lab=VSS}
C {devices/lab_pin.sym} 1550 200 0 1 {name=l96 lab=VSS}
T {steered bit 3: 8 units} 1560 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 380 0 0 {name=MST3 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1520 350 1520 330 {lab=ST3}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l97 lab=ST3}
N 1520 410 1520 430 {lab=VSS}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l98 lab=VSS}
N 1480 380 1460 380 {lab=VDDD}
C {devices/lab_pin.sym} 1460 380 0 0 {name=l99 lab=VDDD}
N 1520 380 1550 380 {lab=VSS}
C {devices/lab_pin.sym} 1550 380 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 560 0 0 {name=MLT3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1520 530 1520 510 {lab=NL}
C {devices/lab_pin.sym} 1520 510 0 1 {name=l101 lab=NL}
N 1520 590 1520 610 {lab=DT3}
C {devices/lab_pin.sym} 1520 610 0 1 {name=l102 lab=DT3}
N 1480 560 1460 560 {lab=TRIM3}
C {devices/lab_pin.sym} 1460 560 0 0 {name=l103 lab=TRIM3}
N 1520 560 1550 560 {lab=VSS}
C {devices/lab_pin.sym} 1550 560 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 740 0 0 {name=MDT3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1520 710 1520 690 {lab=ND}
C {devices/lab_pin.sym} 1520 690 0 1 {name=l105 lab=ND}
N 1520 770 1520 790 {lab=DT3}
C {devices/lab_pin.sym} 1520 790 0 1 {name=l106 lab=DT3}
N 1480 740 1460 740 {lab=TN3}
C {devices/lab_pin.sym} 1460 740 0 0 {name=l107 lab=TN3}
N 1520 740 1550 740 {lab=VSS}
C {devices/lab_pin.sym} 1550 740 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 920 0 0 {name=MIP3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1520 890 1520 870 {lab=VDDD}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l109 lab=VDDD}
N 1520 950 1520 970 {lab=TN3}
C {devices/lab_pin.sym} 1520 970 0 1 {name=l110 lab=TN3}
N 1480 920 1460 920 {lab=TRIM3}
C {devices/lab_pin.sym} 1460 920 0 0 {name=l111 lab=TRIM3}
N 1520 920 1550 920 {lab=VDDD}
C {devices/lab_pin.sym} 1550 920 0 1 {name=l112 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1100 0 0 {name=MIN3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1520 1070 1520 1050 {lab=TN3}
C {devices/lab_pin.sym} 1520 1050 0 1 {name=l113 lab=TN3}
N 1520 1130 1520 1150 {lab=VSS}
C {devices/lab_pin.sym} 1520 1150 0 1 {name=l114 lab=VSS}
N 1480 1100 1460 1100 {lab=TRIM3}
C {devices/lab_pin.sym} 1460 1100 0 0 {name=l115 lab=TRIM3}
N 1520 1100 1550 1100 {lab=VSS}
C {devices/lab_pin.sym} 1550 1100 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MT4[15:0] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1820 170 1820 150 {lab=DT4}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l117 lab=DT4}
N 1820 230 1820 250 {lab=ST4}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l118 lab=ST4}
N 1780 200 1760 200 {lab=IREF}
C {devices/lab_pin.sym} 1760 200 0 0 {name=l119 lab=IREF}
N 1820 200 1850 200 {lab=VSS}
C {devices/lab_pin.sym} 1850 200 0 1 {name=l120 lab=VSS}
T {steered bit 4: 16 units} 1860 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 380 0 0 {name=MST4 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1820 350 1820 330 {lab=ST4}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l121 lab=ST4}
N 1820 410 1820 430 {lab=VSS}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l122 lab=VSS}
N 1780 380 1760 380 {lab=VDDD}
C {devices/lab_pin.sym} 1760 380 0 0 {name=l123 lab=VDDD}
N 1820 380 1850 380 {lab=VSS}
C {devices/lab_pin.sym} 1850 380 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 560 0 0 {name=MLT4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1820 530 1820 510 {lab=NL}
C {devices/lab_pin.sym} 1820 510 0 1 {name=l125 lab=NL}
N 1820 590 1820 610 {lab=DT4}
C {devices/lab_pin.sym} 1820 610 0 1 {name=l126 lab=DT4}
N 1780 560 1760 560 {lab=TRIM4}
C {devices/lab_pin.sym} 1760 560 0 0 {name=l127 lab=TRIM4}
N 1820 560 1850 560 {lab=VSS}
C {devices/lab_pin.sym} 1850 560 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 740 0 0 {name=MDT4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1820 710 1820 690 {lab=ND}
C {devices/lab_pin.sym} 1820 690 0 1 {name=l129 lab=ND}
N 1820 770 1820 790 {lab=DT4}
C {devices/lab_pin.sym} 1820 790 0 1 {name=l130 lab=DT4}
N 1780 740 1760 740 {lab=TN4}
C {devices/lab_pin.sym} 1760 740 0 0 {name=l131 lab=TN4}
N 1820 740 1850 740 {lab=VSS}
C {devices/lab_pin.sym} 1850 740 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 920 0 0 {name=MIP4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1820 890 1820 870 {lab=VDDD}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l133 lab=VDDD}
N 1820 950 1820 970 {lab=TN4}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l134 lab=TN4}
N 1780 920 1760 920 {lab=TRIM4}
C {devices/lab_pin.sym} 1760 920 0 0 {name=l135 lab=TRIM4}
N 1820 920 1850 920 {lab=VDDD}
C {devices/lab_pin.sym} 1850 920 0 1 {name=l136 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1100 0 0 {name=MIN4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1820 1070 1820 1050 {lab=TN4}
C {devices/lab_pin.sym} 1820 1050 0 1 {name=l137 lab=TN4}
N 1820 1130 1820 1150 {lab=VSS}
C {devices/lab_pin.sym} 1820 1150 0 1 {name=l138 lab=VSS}
N 1780 1100 1760 1100 {lab=TRIM4}
C {devices/lab_pin.sym} 1760 1100 0 0 {name=l139 lab=TRIM4}
N 1820 1100 1850 1100 {lab=VSS}
C {devices/lab_pin.sym} 1850 1100 0 1 {name=l140 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l141 lab=NL}
C {sky130_fd_pr/nfet_01v8.sym} -400 0 0 0 {name=MCB L=2 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -380 -30 -380 -50 {lab=IBIAS}
C {devices/lab_pin.sym} -380 -50 0 1 {name=l142 lab=IBIAS}
N -380 30 -380 50 {lab=NB}
C {devices/lab_pin.sym} -380 50 0 1 {name=l143 lab=NB}
N -420 0 -440 0 {lab=NS}
C {devices/lab_pin.sym} -440 0 0 0 {name=l144 lab=NS}
N -380 0 -350 0 {lab=VSS}
C {devices/lab_pin.sym} -350 0 0 1 {name=l145 lab=VSS}
T {cascode: density of mcd} -340 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 200 0 0 {name=MB[9:0] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -380 170 -380 150 {lab=NB}
C {devices/lab_pin.sym} -380 150 0 1 {name=l146 lab=NB}
N -380 230 -380 250 {lab=SB}
C {devices/lab_pin.sym} -380 250 0 1 {name=l147 lab=SB}
N -420 200 -440 200 {lab=IBIAS}
C {devices/lab_pin.sym} -440 200 0 0 {name=l148 lab=IBIAS}
N -380 200 -350 200 {lab=VSS}
C {devices/lab_pin.sym} -350 200 0 1 {name=l149 lab=VSS}
T {servo diode: 10 units, 0.75 uA each} -340 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 380 0 0 {name=MSB L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -380 350 -380 330 {lab=SB}
C {devices/lab_pin.sym} -380 330 0 1 {name=l150 lab=SB}
N -380 410 -380 430 {lab=VSS}
C {devices/lab_pin.sym} -380 430 0 1 {name=l151 lab=VSS}
N -420 380 -440 380 {lab=VDDD}
C {devices/lab_pin.sym} -440 380 0 0 {name=l152 lab=VDDD}
N -380 380 -350 380 {lab=VSS}
C {devices/lab_pin.sym} -350 380 0 1 {name=l153 lab=VSS}
C {devices/iopin.sym} -500 -260 0 0 {name=p13 lab=IBIAS}
T {source switches: w of 1 um per unit, so every unit sees the same drop} 0 470 0 0 0.2 0.2 {}
T {a set trim bit moves its units from the diode to the output} 600 470 0 0 0.2 0.2 {}
