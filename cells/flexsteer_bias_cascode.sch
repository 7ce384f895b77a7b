v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPC L=7 W=175 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {i_m / 4, l 7 as mpd} 40 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VPSET}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VCAS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNC L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode replica at the unit current density} 340 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=VCAS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=VCAS}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=NC}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MPS L=7 W=87.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {i_m / 8 = 4 i_lsb, l 7 as mpd} 640 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=VPSET}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=VSLV}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNS0 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {four slave sub-units at i_lsb each} 940 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=VSLV}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=VSLV}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=NSL}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNS1 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {slave replica: w 4 l 8 like the sub-unit} 1240 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=VSLV}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=VSLV}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=NSL}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNS2 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {slave replica: w 4 l 8 like the sub-unit} 1540 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=VSLV}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=VSLV}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=NSL}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MNS3 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {slave replica: w 4 l 8 like the sub-unit} 1840 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l25 lab=VSLV}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 lab=VSLV}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l27 lab=NSL}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MNSC L=0.5 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {closed cascode of unit 0 at its current density} 2140 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l29 lab=NSL}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 lab=VDDA}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l31 lab=NC}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MT L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {follower from the replica va: nc tracks vov_eff of m2} 40 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l33 lab=VDDA}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 lab=VAREP}
C {devices/lab_pin.sym} 20 330 0 0 {name=l35 lab=NT}
C {devices/lab_pin.sym} 20 300 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 300 0 0 {name=RC W=0.69 L=9.8 model=res_high_po spiceprefix=X mult=1}
T {rc: 5.1 kohm, lifts nc 0.12 v above the follower; longer crushes the cascode at ss, 85 c, 1.62 v, shorter takes m2 under vdsat + 0.1 v at ff, 85 c} 340 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 270 0 0 {name=l37 lab=NC}
C {devices/lab_pin.sym} 300 330 0 0 {name=l38 lab=NT}
C {devices/lab_pin.sym} 280 300 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MTS_0 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack sink: 39 mirror units, both stacks plus 6 uA for mt} 640 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 270 0 0 {name=l40 lab=NT}
C {devices/lab_pin.sym} 580 300 0 0 {name=l41 lab=IREF}
C {devices/lab_pin.sym} 620 330 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 620 300 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MTS_1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack sink: unit 2 of 39} 940 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 270 0 0 {name=l44 lab=NT}
C {devices/lab_pin.sym} 880 300 0 0 {name=l45 lab=IREF}
C {devices/lab_pin.sym} 920 330 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 920 300 0 0 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MTS_2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack sink: unit 3 of 39} 1240 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l48 lab=NT}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l49 lab=IREF}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MTS_3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack sink: unit 4 of 39} 1540 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l52 lab=NT}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l53 lab=IREF}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MTS_4 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack sink: unit 5 of 39} 1840 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l56 lab=NT}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l57 lab=IREF}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l59 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MTS_5 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack sink: unit 6 of 39} 2140 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 270 0 0 {name=l60 lab=NT}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l61 lab=IREF}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MTS_6 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack sink: unit 7 of 39} 40 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 0 {name=l64 lab=NT}
C {devices/lab_pin.sym} -20 600 0 0 {name=l65 lab=IREF}
C {devices/lab_pin.sym} 20 630 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MTS_7 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack sink: unit 8 of 39} 340 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 570 0 0 {name=l68 lab=NT}
C {devices/lab_pin.sym} 280 600 0 0 {name=l69 lab=IREF}
C {devices/lab_pin.sym} 320 630 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 320 600 0 0 {name=l71 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MTS_8 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack sink: unit 9 of 39} 640 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 570 0 0 {name=l72 lab=NT}
C {devices/lab_pin.sym} 580 600 0 0 {name=l73 lab=IREF}
C {devices/lab_pin.sym} 620 630 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 620 600 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MTS_9 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack sink: unit 10 of 39} 940 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 570 0 0 {name=l76 lab=NT}
C {devices/lab_pin.sym} 880 600 0 0 {name=l77 lab=IREF}
C {devices/lab_pin.sym} 920 630 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 920 600 0 0 {name=l79 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MTS_10 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack sink: unit 11 of 39} 1240 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l80 lab=NT}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l81 lab=IREF}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l83 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MTS_11 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack sink: unit 12 of 39} 1540 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l84 lab=NT}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l85 lab=IREF}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MTS_12 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack sink: unit 13 of 39} 1840 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l88 lab=NT}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l89 lab=IREF}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l91 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=MTS_13 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack sink: unit 14 of 39} 2140 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l92 lab=NT}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l93 lab=IREF}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l95 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MTS_14 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack sink: unit 15 of 39} 40 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 870 0 0 {name=l96 lab=NT}
C {devices/lab_pin.sym} -20 900 0 0 {name=l97 lab=IREF}
C {devices/lab_pin.sym} 20 930 0 0 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 20 900 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MTS_15 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack sink: unit 16 of 39} 340 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 870 0 0 {name=l100 lab=NT}
C {devices/lab_pin.sym} 280 900 0 0 {name=l101 lab=IREF}
C {devices/lab_pin.sym} 320 930 0 0 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 320 900 0 0 {name=l103 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MTS_16 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack sink: unit 17 of 39} 640 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 870 0 0 {name=l104 lab=NT}
C {devices/lab_pin.sym} 580 900 0 0 {name=l105 lab=IREF}
C {devices/lab_pin.sym} 620 930 0 0 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 620 900 0 0 {name=l107 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=MTS_17 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack sink: unit 18 of 39} 940 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 870 0 0 {name=l108 lab=NT}
C {devices/lab_pin.sym} 880 900 0 0 {name=l109 lab=IREF}
C {devices/lab_pin.sym} 920 930 0 0 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 920 900 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MTS_18 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack sink: unit 19 of 39} 1240 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l112 lab=NT}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l113 lab=IREF}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l115 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=MTS_19 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack sink: unit 20 of 39} 1540 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l116 lab=NT}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l117 lab=IREF}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l119 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=MTS_20 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack sink: unit 21 of 39} 1840 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l120 lab=NT}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l121 lab=IREF}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 1820 900 0 0 {name=l123 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 900 0 0 {name=MTS_21 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack sink: unit 22 of 39} 2140 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 870 0 0 {name=l124 lab=NT}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l125 lab=IREF}
C {devices/lab_pin.sym} 2120 930 0 0 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 2120 900 0 0 {name=l127 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MTS_22 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack sink: unit 23 of 39} 40 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l128 lab=NT}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l129 lab=IREF}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l131 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MTS_23 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack sink: unit 24 of 39} 340 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l132 lab=NT}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l133 lab=IREF}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l135 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MTS_24 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack sink: unit 25 of 39} 640 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l136 lab=NT}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l137 lab=IREF}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l138 lab=VSS}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l139 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MTS_25 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack sink: unit 26 of 39} 940 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l140 lab=NT}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l141 lab=IREF}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l143 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MTS_26 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack sink: unit 27 of 39} 1240 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l144 lab=NT}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l145 lab=IREF}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l146 lab=VSS}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l147 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MTS_27 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack sink: unit 28 of 39} 1540 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l148 lab=NT}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l149 lab=IREF}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l151 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MTS_28 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack sink: unit 29 of 39} 1840 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l152 lab=NT}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l153 lab=IREF}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l155 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=MTS_29 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack sink: unit 30 of 39} 2140 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 1170 0 0 {name=l156 lab=NT}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l157 lab=IREF}
C {devices/lab_pin.sym} 2120 1230 0 0 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 2120 1200 0 0 {name=l159 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MTS_30 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack sink: unit 31 of 39} 40 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l160 lab=NT}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l161 lab=IREF}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l162 lab=VSS}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l163 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=MTS_31 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack sink: unit 32 of 39} 340 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l164 lab=NT}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l165 lab=IREF}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l166 lab=VSS}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l167 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=MTS_32 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack sink: unit 33 of 39} 640 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l168 lab=NT}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l169 lab=IREF}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l170 lab=VSS}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l171 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=MTS_33 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack sink: unit 34 of 39} 940 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l172 lab=NT}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l173 lab=IREF}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l174 lab=VSS}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l175 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MTS_34 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack sink: unit 35 of 39} 1240 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l176 lab=NT}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l177 lab=IREF}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l178 lab=VSS}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l179 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=MTS_35 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack sink: unit 36 of 39} 1540 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l180 lab=NT}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l181 lab=IREF}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l182 lab=VSS}
C {devices/lab_pin.sym} 1520 1500 0 0 {name=l183 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=MTS_36 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack sink: unit 37 of 39} 1840 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l184 lab=NT}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l185 lab=IREF}
C {devices/lab_pin.sym} 1820 1530 0 0 {name=l186 lab=VSS}
C {devices/lab_pin.sym} 1820 1500 0 0 {name=l187 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1500 0 0 {name=MTS_37 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack sink: unit 38 of 39} 2140 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 1470 0 0 {name=l188 lab=NT}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l189 lab=IREF}
C {devices/lab_pin.sym} 2120 1530 0 0 {name=l190 lab=VSS}
C {devices/lab_pin.sym} 2120 1500 0 0 {name=l191 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MTS_38 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack sink: unit 39 of 39} 40 1840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l192 lab=NT}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l193 lab=IREF}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l194 lab=VSS}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l195 lab=VSS}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VPSET}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=VAREP}
C {devices/iopin.sym} -400 -160 0 0 {name=p3 lab=IREF}
C {devices/iopin.sym} -400 -140 0 0 {name=p4 lab=VCAS}
C {devices/iopin.sym} -400 -120 0 0 {name=p5 lab=VSLV}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=VDDA}
C {devices/iopin.sym} -400 -80 0 0 {name=p7 lab=VSS}
