v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPA L=16 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {branch pair: w 40 l 16, 640 um2, sets most of the untrimmed spread} 40 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VG}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=NA}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MPB L=16 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {branch pair: same as mpa} 340 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=VDDA}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=VG}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=NB}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MPS L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {sense leg: copy of the branch current, w/l of mpa} 640 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=VG}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=NS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MPT L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {amplifier bias leg: 10 uA, w/l of mpa} 940 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=VG}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=NT}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MPO L=16 W=250 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {output: 6.25 x branch gives i_ref, l 16 as mpa} 1240 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=VDDA}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=VG}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=IREF}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDDA}
C {sky130_fd_pr/pnp_05v5.sym} 1500 0 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
T {q1: one emitter} 1540 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=NA}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1800 0 0 0 {name=Q20 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
T {q2: eight emitters, ln 8 of delta vbe} 1840 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l24 lab=NQ}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 2100 0 0 0 {name=Q21 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
T {q2 emitter 2 of 8} 2140 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l27 lab=NQ}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 0 300 0 0 {name=Q22 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
T {q2 emitter 3 of 8} 40 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l30 lab=NQ}
C {devices/lab_pin.sym} -20 300 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 20 330 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 300 300 0 0 {name=Q23 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
T {q2 emitter 4 of 8} 340 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 270 0 0 {name=l33 lab=NQ}
C {devices/lab_pin.sym} 280 300 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 320 330 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 600 300 0 0 {name=Q24 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
T {q2 emitter 5 of 8} 640 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 270 0 0 {name=l36 lab=NQ}
C {devices/lab_pin.sym} 580 300 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 620 330 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 900 300 0 0 {name=Q25 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
T {q2 emitter 6 of 8} 940 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 270 0 0 {name=l39 lab=NQ}
C {devices/lab_pin.sym} 880 300 0 0 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 920 330 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1200 300 0 0 {name=Q26 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
T {q2 emitter 7 of 8} 1240 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l42 lab=NQ}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1500 300 0 0 {name=Q27 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
T {q2 emitter 8 of 8} 1540 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l45 lab=NQ}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l47 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 300 0 0 {name=R1A W=0.69 L=160.97 model=res_high_po spiceprefix=X mult=1}
T {r1: vbe over r1 share of the current, tapped at half} 1840 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 270 0 0 {name=l48 lab=NA}
C {devices/lab_pin.sym} 1800 330 0 0 {name=l49 lab=NA2}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 300 0 0 {name=R1C W=0.69 L=160.97 model=res_high_po spiceprefix=X mult=1}
T {r1 lower half} 2140 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l51 lab=NA2}
C {devices/lab_pin.sym} 2100 330 0 0 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l53 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R1B W=0.69 L=160.97 model=res_high_po spiceprefix=X mult=1}
T {r1 of branch b, upper half} 40 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 570 0 0 {name=l54 lab=NB}
C {devices/lab_pin.sym} 0 630 0 0 {name=l55 lab=NB2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 600 0 0 {name=R1D W=0.69 L=160.97 model=res_high_po spiceprefix=X mult=1}
T {r1 of branch b, lower half} 340 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 570 0 0 {name=l57 lab=NB2}
C {devices/lab_pin.sym} 300 630 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 280 600 0 0 {name=l59 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 600 0 0 {name=R0A W=0.69 L=21.35 model=res_high_po spiceprefix=X mult=1}
T {r0: sets the ptat share against r1 tc, drawn as two strings of two for matching} 640 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 570 0 0 {name=l60 lab=NB}
C {devices/lab_pin.sym} 600 630 0 0 {name=l61 lab=N0A}
C {devices/lab_pin.sym} 580 600 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1500 0 0 {name=R0B W=0.69 L=21.35 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1470 0 0 {name=l200 lab=N0A}
C {devices/lab_pin.sym} 600 1530 0 0 {name=l201 lab=NQ}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l202 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 1500 0 0 {name=R0C W=0.69 L=21.35 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1470 0 0 {name=l203 lab=NB}
C {devices/lab_pin.sym} 900 1530 0 0 {name=l204 lab=N0C}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l205 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 1500 0 0 {name=R0D W=0.69 L=21.35 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1470 0 0 {name=l206 lab=N0C}
C {devices/lab_pin.sym} 1200 1530 0 0 {name=l207 lab=NQ}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 600 0 0 {name=RS W=0.69 L=120.3 model=res_high_po spiceprefix=X mult=1}
T {rs: 0.75 r1, start-up release point} 940 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 570 0 0 {name=l63 lab=NS}
C {devices/lab_pin.sym} 900 630 0 0 {name=l64 lab=NS2}
C {devices/lab_pin.sym} 880 600 0 0 {name=l65 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=RT W=0.69 L=120.3 model=res_high_po spiceprefix=X mult=1}
T {rs lower half, comparator tap} 1240 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l66 lab=NS2}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MNT L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail diode: w 4 l 2 at 10 uA} 1540 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l69 lab=NT}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l70 lab=NT}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MNTAIL L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail: 10 uA, mirror of mnt} 1840 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l73 lab=TAIL}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l74 lab=NT}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 600 0 0 {name=MN1 L=16 W=96 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {input pair lvt: 1536 um2 for offset, 0.5 V common mode at 85 C} 2140 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l77 lab=X1}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l78 lab=NB}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l79 lab=TAIL}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=MN2 L=16 W=96 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {input pair: same as mn1} 40 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 870 0 0 {name=l81 lab=VGA}
C {devices/lab_pin.sym} -20 900 0 0 {name=l82 lab=NA}
C {devices/lab_pin.sym} 20 930 0 0 {name=l83 lab=TAIL}
C {devices/lab_pin.sym} 20 900 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 900 0 0 {name=MPL1 L=8 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt load: w/l 2, 128 um2; a weaker load lets the amplifier latch with vg low at ss} 340 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 870 0 0 {name=l85 lab=VDDA}
C {devices/lab_pin.sym} 280 900 0 0 {name=l86 lab=X1}
C {devices/lab_pin.sym} 320 930 0 0 {name=l87 lab=X1}
C {devices/lab_pin.sym} 320 900 0 0 {name=l88 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 900 0 0 {name=MPL2 L=8 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt load: same as mpl1} 640 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 870 0 0 {name=l89 lab=VDDA}
C {devices/lab_pin.sym} 580 900 0 0 {name=l90 lab=X1}
C {devices/lab_pin.sym} 620 930 0 0 {name=l91 lab=VGA}
C {devices/lab_pin.sym} 620 900 0 0 {name=l92 lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 900 0 0 {name=CC model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
T {cc: 3.2 pF, dominant pole at the amplifier output} 940 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 870 0 0 {name=l93 lab=VDDA}
C {devices/lab_pin.sym} 900 930 0 0 {name=l94 lab=VGA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 900 0 0 {name=MPW L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {always on: l 20 keeps it weak} 1240 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l95 lab=VDDA}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l96 lab=VSS}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l97 lab=TS}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l98 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 900 0 0 {name=MPC1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {comparator pair: w 2 l 1, lvt keeps the tail below vdda} 1540 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l99 lab=TS}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l100 lab=NS2}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l101 lab=SX}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l102 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 900 0 0 {name=MPC2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {comparator pair: same as mpc1} 1840 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l103 lab=TS}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l104 lab=NA2}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l105 lab=SY}
C {devices/lab_pin.sym} 1820 900 0 0 {name=l106 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2100 900 0 0 {name=MNY L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {comparator mirror: l 4 for matching} 2140 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 870 0 0 {name=l107 lab=SY}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l108 lab=SY}
C {devices/lab_pin.sym} 2120 930 0 0 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 2120 900 0 0 {name=l110 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNX L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half of mny: start-up stays on at equal inputs} 40 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l111 lab=SX}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l112 lab=SY}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MNS L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {start-up pull-down: w 10 pulls the enlarged mirror gates down in about 2 us} 340 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l115 lab=VG}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l116 lab=SX}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l118 lab=VSS}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VGA}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=VG}
C {devices/iopin.sym} -400 -160 0 0 {name=p3 lab=IREF}
C {devices/iopin.sym} -400 -140 0 0 {name=p4 lab=NS}
C {devices/iopin.sym} -400 -120 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -250 0 0 {name=MPR L=16 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -280 0 0 {name=l230 lab=VDDA}
C {devices/lab_pin.sym} 1180 -250 0 0 {name=l231 lab=VG}
C {devices/lab_pin.sym} 1220 -220 0 0 {name=l232 lab=IBIAS}
C {devices/lab_pin.sym} 1220 -250 0 0 {name=l233 lab=VDDA}
T {bias leg for the servo and cascode mirrors: 0.12 x mpo, free of the trim code} 1240 -210 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -80 0 0 {name=p7 lab=IBIAS}
