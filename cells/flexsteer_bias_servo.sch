v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -60 -200 -20 -200 {}
N 20 -200 60 -200 {}
N 20 -320 20 -230 {lab=VDDA}
N 20 -320 200 -320 {lab=VDDA}
N 200 -230 200 -215 {lab=NRLA}
N 200 -215 200 -200 {lab=NRLA}
N 200 -215 240 -215 {lab=NRLA}
N 200 -320 200 -290 {lab=VDDA}
N 200 -140 200 -100 {lab=REPOUT}
N 160 -260 180 -260 {}
N 160 -170 180 -170 {}
N 300 -230 300 -215 {lab=NRLC}
N 300 -215 300 -200 {lab=NRLC}
N 300 -215 340 -215 {lab=NRLC}
N 300 -320 300 -290 {lab=VDDA}
N 300 -140 300 -100 {lab=REPOUT}
N 260 -260 280 -260 {}
N 260 -170 280 -170 {}
N 200 -320 300 -320 {lab=VDDA}
N 200 -100 300 -100 {lab=REPOUT}
N 20 -170 20 -100 {lab=REPOUT}
N 20 -100 200 -100 {lab=REPOUT}
N 300 -100 520 -100 {lab=REPOUT}
N 520 -100 820 -100 {lab=REPOUT}
N 520 -100 520 -30 {lab=REPOUT}
N 820 -100 820 -30 {lab=REPOUT}
N 820 -100 880 -100 {lab=REPOUT}
N 440 0 480 0 {}
N 520 0 560 0 {}
N 520 30 520 70 {lab=VSS}
N 740 0 780 0 {}
N 820 0 860 0 {}
N 820 30 820 70 {lab=RSW}
N 1200 -230 1200 -215 {lab=NRXA}
N 1200 -215 1200 -200 {lab=NRXA}
N 1200 -215 1240 -215 {lab=NRXA}
N 1200 -320 1200 -290 {lab=VDDA}
N 1200 -140 1200 -100 {lab=VREFS}
N 1160 -260 1180 -260 {}
N 1160 -170 1180 -170 {}
N 1300 -230 1300 -215 {lab=NRXC}
N 1300 -215 1300 -200 {lab=NRXC}
N 1300 -215 1340 -215 {lab=NRXC}
N 1300 -320 1300 -290 {lab=VDDA}
N 1300 -140 1300 -100 {lab=VREFS}
N 1260 -260 1280 -260 {}
N 1260 -170 1280 -170 {}
N 1200 -320 1300 -320 {lab=VDDA}
N 1200 -100 1300 -100 {lab=VREFS}
N 1500 -20 1540 -20 {}
N 1300 -100 1500 -100 {lab=VREFS}
N 1500 -100 1500 -50 {lab=VREFS}
N 1500 10 1500 60 {lab=VPC}
N 1500 60 1500 80 {lab=VPC}
N 1500 80 1500 130 {lab=VPC}
N 1420 -20 1460 -20 {lab=VPC}
N 1420 -20 1420 60 {lab=VPC}
N 1420 60 1500 60 {lab=VPC}
N 1500 80 1560 80 {lab=VPC}
N 1420 160 1460 160 {}
N 1500 160 1540 160 {}
N 1500 190 1500 230 {lab=VSS}
N 1500 -100 1800 -100 {lab=VREFS}
N 1800 -100 1800 -30 {lab=VREFS}
N 1800 -100 1860 -100 {lab=VREFS}
N 1720 0 1760 0 {}
N 1800 0 1840 0 {}
N 1800 30 1800 70 {lab=VSS}
N 2420 -270 2420 -230 {lab=VDDA}
N 2420 -200 2460 -200 {}
N 2820 -270 2820 -230 {lab=VDDA}
N 2820 -200 2860 -200 {}
N 3120 -270 3120 -230 {lab=VDDA}
N 3120 -200 3160 -200 {}
N 3420 -270 3420 -230 {lab=VDDA}
N 3420 -200 3460 -200 {}
N 2340 180 2380 180 {}
N 2740 180 2780 180 {}
N 2420 180 2460 180 {}
N 2820 180 2860 180 {}
N 2420 -170 2420 -120 {lab=YA}
N 2420 -120 2420 0 {lab=YA}
N 2420 0 2420 150 {lab=YA}
N 2820 -170 2820 -120 {lab=YB}
N 2820 -120 2820 0 {lab=YB}
N 2820 0 2820 150 {lab=YB}
N 2360 -200 2380 -200 {lab=YA}
N 2360 -200 2360 -120 {lab=YA}
N 2360 -120 2420 -120 {lab=YA}
N 2760 -200 2780 -200 {lab=YB}
N 2760 -200 2760 -120 {lab=YB}
N 2760 -120 2820 -120 {lab=YB}
N 2420 0 2460 0 {lab=YA}
N 2820 0 2860 0 {lab=YB}
N 3040 -200 3080 -200 {}
N 3340 -200 3380 -200 {}
N 2420 210 2420 260 {lab=TS}
N 2420 260 2620 260 {lab=TS}
N 2620 260 2820 260 {lab=TS}
N 2820 210 2820 260 {lab=TS}
N 2620 260 2620 310 {lab=TS}
N 2820 260 2880 260 {lab=TS}
N 2540 340 2580 340 {}
N 2620 340 2660 340 {}
N 2620 370 2620 410 {lab=VSS}
N 3120 -170 3120 60 {lab=YC}
N 3120 60 3120 100 {lab=YC}
N 3120 100 3120 150 {lab=YC}
N 3060 180 3080 180 {lab=YC}
N 3060 100 3060 180 {lab=YC}
N 3060 100 3120 100 {lab=YC}
N 3420 -170 3420 -60 {lab=VFA}
N 3420 -60 3420 0 {lab=VFA}
N 3420 0 3420 150 {lab=VFA}
N 3120 60 3160 60 {lab=YC}
N 3340 180 3380 180 {}
N 3120 180 3160 180 {}
N 3420 180 3460 180 {}
N 3120 210 3120 250 {lab=VSS}
N 3420 210 3420 250 {lab=VSS}
N 3420 0 3600 0 {lab=VFA}
N 3600 0 3600 20 {lab=VFA}
N 3420 -60 3460 -60 {lab=VFA}
N 3560 50 3580 50 {}
N 3600 80 3600 120 {lab=VFZ}
N 3600 120 3600 180 {lab=VFZ}
N 3600 180 3660 180 {lab=VFZ}
N 3560 120 3600 120 {lab=VFZ}
N 3700 150 3700 180 {lab=VSS}
N 3700 180 3700 210 {lab=VSS}
N 3700 210 3700 250 {lab=VSS}
N 4120 -220 4120 -180 {lab=VDDA}
N 4040 -150 4080 -150 {}
N 4120 -150 4160 -150 {}
N 4120 -120 4120 -80 {lab=VR1}
N 4120 -80 4120 30 {lab=VR1}
N 4040 60 4080 60 {}
N 4120 60 4160 60 {}
N 4120 90 4120 130 {lab=VSS}
N 4120 -80 4400 -80 {lab=VR1}
N 4400 -80 4400 -50 {lab=VR1}
N 4400 10 4400 50 {lab=VSS}
N 4820 -220 4820 -180 {lab=VDDA}
N 4820 -150 4860 -150 {}
N 4820 -120 4820 -70 {lab=VR2}
N 4820 -70 4820 -40 {lab=VR2}
N 4820 -40 4820 30 {lab=VR2}
N 4760 -150 4780 -150 {lab=VR2}
N 4760 -150 4760 -70 {lab=VR2}
N 4760 -70 4820 -70 {lab=VR2}
N 4820 -40 4860 -40 {lab=VR2}
N 4740 60 4780 60 {}
N 4820 60 4860 60 {}
N 4820 90 4820 130 {lab=VSS}
C {devices/iopin.sym} -500 -500 0 0 {name=p1 lab=REPIN}
C {devices/iopin.sym} -500 -480 0 0 {name=p2 lab=REPOUT}
C {devices/iopin.sym} -500 -460 0 0 {name=p3 lab=RSW}
C {devices/iopin.sym} -500 -440 0 0 {name=p4 lab=VFA}
C {devices/iopin.sym} -500 -420 0 0 {name=p5 lab=VFG}
C {devices/iopin.sym} -500 -400 0 0 {name=p6 lab=VR1}
C {devices/iopin.sym} -500 -380 0 0 {name=p7 lab=VR2}
C {devices/iopin.sym} -500 -360 0 0 {name=p8 lab=IREF}
C {devices/iopin.sym} -500 -340 0 0 {name=p9 lab=VPSET}
C {devices/iopin.sym} -500 -320 0 0 {name=p10 lab=VPC}
C {devices/iopin.sym} -500 -300 0 0 {name=p11 lab=VDDA}
C {devices/iopin.sym} -500 -280 0 0 {name=p13 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MPF L=7 W=700 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {i_set feed: same as mpd, 0.2 V vsd} 40 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -60 -200 0 0 {name=l1 lab=VPSET}
C {devices/lab_pin.sym} 60 -200 0 1 {name=l2 lab=VDDA}
C {devices/lab_pin.sym} 20 -320 0 0 {name=l3 lab=VDDA}
C {sky130_fd_pr/res_high_po.sym} 200 -260 0 0 {name=RLA W=0.69 L=29.48 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 -170 0 0 {name=RLB W=0.69 L=29.48 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 -215 0 1 {name=l4 lab=NRLA}
C {devices/lab_pin.sym} 160 -260 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 160 -170 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -260 0 0 {name=RLC W=0.69 L=29.48 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 -170 0 0 {name=RLD W=0.69 L=29.48 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 340 -215 0 1 {name=l7 lab=NRLC}
C {devices/lab_pin.sym} 260 -260 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 260 -170 0 0 {name=l9 lab=VSS}
T {rl: 14.7 kohm as two strings of two, for matching, lowers the servo loop gain} 330 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MXL[17:0] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {rl return: 18 mirror units take back the current of rl} 540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MSW L=0.15 W=4.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {replica switch: one master unit switch, 4.8 um, gate high at vdda as the drivers} 840 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 -100 0 1 {name=l10 lab=REPOUT}
C {devices/lab_pin.sym} 440 0 0 0 {name=l11 lab=IREF}
C {devices/lab_pin.sym} 560 0 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 520 70 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 740 0 0 0 {name=l14 lab=VDDA}
C {devices/lab_pin.sym} 860 0 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 820 70 0 0 {name=l16 lab=RSW}
C {sky130_fd_pr/res_high_po.sym} 1200 -260 0 0 {name=RXA W=0.69 L=29.48 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1200 -170 0 0 {name=RXB W=0.69 L=29.48 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 -215 0 1 {name=l17 lab=NRXA}
C {devices/lab_pin.sym} 1160 -260 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1160 -170 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 -260 0 0 {name=RXC W=0.69 L=29.48 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1300 -170 0 0 {name=RXD W=0.69 L=29.48 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1340 -215 0 1 {name=l20 lab=NRXC}
C {devices/lab_pin.sym} 1260 -260 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 1260 -170 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1200 -320 0 0 {name=l23 lab=VDDA}
T {rx: sets vdda - 0.2 V, drawn as rl} 1330 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 -20 0 0 {name=MPX L=2 W=15.42168674698795 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {vpc: mpdc current density, one vsg below vrefs} 1520 20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1540 -20 0 1 {name=l24 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1480 160 0 0 {name=MNY[7:0] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {vpc sink: 8 mirror units for mpx} 1520 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1560 80 0 1 {name=l25 lab=VPC}
C {devices/lab_pin.sym} 1420 160 0 0 {name=l26 lab=IREF}
C {devices/lab_pin.sym} 1540 160 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1780 0 0 0 {name=MXR[9:0] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {rx sink: 10 mirror units, rx also carries the vpc current} 1820 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1860 -100 0 1 {name=l29 lab=VREFS}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l30 lab=IREF}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1800 70 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -200 0 0 {name=ML1 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt loads: room for the pair at 1.62 V} 2440 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -200 0 0 {name=ML3 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {same as ml1} 2840 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 -200 0 0 {name=ML4 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {same as ml1} 3140 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 -200 0 0 {name=ML2 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {same as ml1} 3440 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 -270 0 0 {name=l33 lab=VDDA}
C {devices/lab_pin.sym} 2460 -200 0 1 {name=l34 lab=VDDA}
C {devices/lab_pin.sym} 2820 -270 0 0 {name=l35 lab=VDDA}
C {devices/lab_pin.sym} 2860 -200 0 1 {name=l36 lab=VDDA}
C {devices/lab_pin.sym} 3120 -270 0 0 {name=l37 lab=VDDA}
C {devices/lab_pin.sym} 3160 -200 0 1 {name=l38 lab=VDDA}
C {devices/lab_pin.sym} 3420 -270 0 0 {name=l39 lab=VDDA}
C {devices/lab_pin.sym} 3460 -200 0 1 {name=l40 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2400 180 0 0 {name=MI1 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pair: low gm for the servo, 32 um2} 2440 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 180 0 0 {name=MI2 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as mi1} 2840 220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2340 180 0 0 {name=l41 lab=REPIN}
C {devices/lab_pin.sym} 2740 180 0 0 {name=l42 lab=VREFS}
C {devices/lab_pin.sym} 2460 180 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 2860 180 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 2460 0 0 1 {name=l45 lab=YA}
C {devices/lab_pin.sym} 2860 0 0 1 {name=l46 lab=YB}
C {devices/lab_pin.sym} 3040 -200 0 0 {name=l47 lab=YB}
C {devices/lab_pin.sym} 3340 -200 0 0 {name=l48 lab=YA}
C {sky130_fd_pr/nfet_01v8.sym} 2600 340 0 0 {name=MTS[5:0] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail: 6 mirror units, 4.5 uA, for the start-up slew} 2640 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2880 260 0 1 {name=l49 lab=TS}
C {devices/lab_pin.sym} 2540 340 0 0 {name=l50 lab=IREF}
C {devices/lab_pin.sym} 2660 340 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 2620 410 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 180 0 0 {name=MM1 L=16 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output mirror: l 16 for low systematic offset} 3140 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 180 0 0 {name=MM2 L=16 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirrored output swings rail to rail} 3440 220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3160 60 0 1 {name=l53 lab=YC}
C {devices/lab_pin.sym} 3340 180 0 0 {name=l54 lab=YC}
C {devices/lab_pin.sym} 3160 180 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 3460 180 0 1 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 3120 250 0 0 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 3420 250 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 3460 -60 0 1 {name=l59 lab=VFA}
C {sky130_fd_pr/res_high_po.sym} 3600 50 0 0 {name=RZ W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
T {rz: 10 kohm, zero near the servo crossover for 75 deg} 3630 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3560 50 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3680 180 0 0 {name=MCC L=20 W=200 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {servo dominant pole, about 34 pF, through rz} 3720 220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3560 120 0 0 {name=l61 lab=VFZ}
C {devices/lab_pin.sym} 3700 250 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4100 -150 0 0 {name=MFOL L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {follower: w 40 l 0.5, about 25 uA, low output impedance} 4140 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4120 -220 0 0 {name=l63 lab=VDDA}
C {devices/lab_pin.sym} 4040 -150 0 0 {name=l64 lab=VFG}
C {devices/lab_pin.sym} 4160 -150 0 1 {name=l65 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4100 60 0 0 {name=MSNK[99:0] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {vr1 sink: 100 mirror units, 75 uA} 4140 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4040 60 0 0 {name=l66 lab=IREF}
C {devices/lab_pin.sym} 4160 60 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 4120 130 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 -20 0 0 {name=CR1 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
T {vr1 decoupling: 3 pF} 4430 20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4400 -80 0 1 {name=l69 lab=VR1}
C {devices/lab_pin.sym} 4400 50 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -150 0 0 {name=MPR2 L=20 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {vr2 diode: 4 x mp} 4840 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4820 -220 0 0 {name=l71 lab=VDDA}
C {devices/lab_pin.sym} 4860 -150 0 1 {name=l72 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 4800 60 0 0 {name=MNR2[7:0] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {vr2 sink: 8 mirror units, 4 x ip} 4840 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4860 -40 0 1 {name=l73 lab=VR2}
C {devices/lab_pin.sym} 4740 60 0 0 {name=l74 lab=IREF}
C {devices/lab_pin.sym} 4860 60 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 4820 130 0 0 {name=l76 lab=VSS}
