.subckt flexsteer_core TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 QN0 QN1 QN2 QN3 QN4 QN5 QN6 QN7 QN8 QN9
+ IOUTP IOUTN VDDA VDDD VSS

* bias
xbias TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 vr1 vr2 vcas vslv VDDA VDDD VSS flexsteer_bias

* arrays, wired by spice/assignment.csv
xmaster slave_in ub9 ub8 ub9 ub7 ub9 ub8 ub9 ub8 ub8 ub9 ub6 ub9 ub9 ub7
+ ub9 ub9 ub7 ub9 ub5 ub9 ub6 ub9 ub8 ub8 ub9 ub8 ub9 ub7 ub9 ub8 ub9
+ vr1 vr2 vcas VDDA VDDA VSS flexsteer_master_array
xslave dump sb4 sb3 sb4 sb2 sb4 sb3 sb4 sb1 sb4 sb3 sb4 sb2 sb4 sb3
+ sb4 sb0 sb4 sb3 sb4 sb2 sb4 sb3 sb4 sb1 sb4 sb3 sb4 sb2 sb4 sb3 sb4
+ slave_in vslv VSS flexsteer_slave_array

* master switches, one per unit of a bit
xsw9_0 ub9 gp9 gn9 IOUTP IOUTN VSS flexsteer_switch
xsw9_1 ub9 gp9 gn9 IOUTP IOUTN VSS flexsteer_switch
xsw9_2 ub9 gp9 gn9 IOUTP IOUTN VSS flexsteer_switch
xsw9_3 ub9 gp9 gn9 IOUTP IOUTN VSS flexsteer_switch
xsw9_4 ub9 gp9 gn9 IOUTP IOUTN VSS flexsteer_switch
xsw9_5 ub9 gp9 gn9 IOUTP IOUTN VSS flexsteer_switch
xsw9_6 ub9 gp9 gn9 IOUTP IOUTN VSS flexsteer_switch
xsw9_7 ub9 gp9 gn9 IOUTP IOUTN VSS flexsteer_switch
xsw9_8 ub9 gp9 gn9 IOUTP IOUTN VSS flexsteer_switch
xsw9_9 ub9 gp9 gn9 IOUTP IOUTN VSS flexsteer_switch
xsw9_10 ub9 gp9 gn9 IOUTP IOUTN VSS flexsteer_switch
xsw9_11 ub9 gp9 gn9 IOUTP IOUTN VSS flexsteer_switch
xsw9_12 ub9 gp9 gn9 IOUTP IOUTN VSS flexsteer_switch
xsw9_13 ub9 gp9 gn9 IOUTP IOUTN VSS flexsteer_switch
xsw9_14 ub9 gp9 gn9 IOUTP IOUTN VSS flexsteer_switch
xsw9_15 ub9 gp9 gn9 IOUTP IOUTN VSS flexsteer_switch
xsw8_0 ub8 gp8 gn8 IOUTP IOUTN VSS flexsteer_switch
xsw8_1 ub8 gp8 gn8 IOUTP IOUTN VSS flexsteer_switch
xsw8_2 ub8 gp8 gn8 IOUTP IOUTN VSS flexsteer_switch
xsw8_3 ub8 gp8 gn8 IOUTP IOUTN VSS flexsteer_switch
xsw8_4 ub8 gp8 gn8 IOUTP IOUTN VSS flexsteer_switch
xsw8_5 ub8 gp8 gn8 IOUTP IOUTN VSS flexsteer_switch
xsw8_6 ub8 gp8 gn8 IOUTP IOUTN VSS flexsteer_switch
xsw8_7 ub8 gp8 gn8 IOUTP IOUTN VSS flexsteer_switch
xsw7_0 ub7 gp7 gn7 IOUTP IOUTN VSS flexsteer_switch
xsw7_1 ub7 gp7 gn7 IOUTP IOUTN VSS flexsteer_switch
xsw7_2 ub7 gp7 gn7 IOUTP IOUTN VSS flexsteer_switch
xsw7_3 ub7 gp7 gn7 IOUTP IOUTN VSS flexsteer_switch
xsw6_0 ub6 gp6 gn6 IOUTP IOUTN VSS flexsteer_switch
xsw6_1 ub6 gp6 gn6 IOUTP IOUTN VSS flexsteer_switch
xsw5_0 ub5 gp5 gn5 IOUTP IOUTN VSS flexsteer_switch

* one mim cap per master unit on its bit's current node. with the gates
* crossing at 0.85 to 0.9 of vdda it holds the node inside the cascode's
* static margin at ss with vdda low. 6 um square is 76 ff nominal, 87 ff
* at the high cap corner, kept small because it slows the settling
xcap9_0 ub9 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap9_1 ub9 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap9_2 ub9 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap9_3 ub9 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap9_4 ub9 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap9_5 ub9 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap9_6 ub9 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap9_7 ub9 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap9_8 ub9 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap9_9 ub9 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap9_10 ub9 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap9_11 ub9 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap9_12 ub9 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap9_13 ub9 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap9_14 ub9 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap9_15 ub9 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap8_0 ub8 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap8_1 ub8 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap8_2 ub8 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap8_3 ub8 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap8_4 ub8 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap8_5 ub8 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap8_6 ub8 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap8_7 ub8 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap7_0 ub7 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap7_1 ub7 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap7_2 ub7 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap7_3 ub7 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap6_0 ub6 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap6_1 ub6 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap5_0 ub5 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* slave switches: bits 3 and 4 repeat the cell to run at bit 2's current
* density, so their sub-units keep bit 2's Vds
xsw4_0 sb4 gp4 gn4 IOUTP IOUTN VSS flexsteer_slave_switch
xsw4_1 sb4 gp4 gn4 IOUTP IOUTN VSS flexsteer_slave_switch
xsw4_2 sb4 gp4 gn4 IOUTP IOUTN VSS flexsteer_slave_switch
xsw4_3 sb4 gp4 gn4 IOUTP IOUTN VSS flexsteer_slave_switch
xsw3_0 sb3 gp3 gn3 IOUTP IOUTN VSS flexsteer_slave_switch
xsw3_1 sb3 gp3 gn3 IOUTP IOUTN VSS flexsteer_slave_switch
xsw2_0 sb2 gp2 gn2 IOUTP IOUTN VSS flexsteer_slave_switch
xsw1_0 sb1 gp1 gn1 IOUTP IOUTN VSS flexsteer_slave_switch
xsw0_0 sb0 gp0 gn0 IOUTP IOUTN VSS flexsteer_slave_switch

* dump held on into VDDA
xswdump dump VDDA VSS VDDA VDDA VSS flexsteer_slave_switch

* drivers, inverting, so QN feeds the IOUTP side
* the output side runs from VDDA, so the switch gates rise to the outputs' own supply
xdrv9 QN9 Q9 gp9 gn9 VDDA VDDD VSS flexsteer_driver
xdrv8 QN8 Q8 gp8 gn8 VDDA VDDD VSS flexsteer_driver
xdrv7 QN7 Q7 gp7 gn7 VDDA VDDD VSS flexsteer_driver
xdrv6 QN6 Q6 gp6 gn6 VDDA VDDD VSS flexsteer_driver
xdrv5 QN5 Q5 gp5 gn5 VDDA VDDD VSS flexsteer_driver
xdrv4 QN4 Q4 gp4 gn4 VDDA VDDD VSS flexsteer_driver
xdrv3 QN3 Q3 gp3 gn3 VDDA VDDD VSS flexsteer_driver
xdrv2 QN2 Q2 gp2 gn2 VDDA VDDD VSS flexsteer_driver
xdrv1 QN1 Q1 gp1 gn1 VDDA VDDD VSS flexsteer_driver
xdrv0 QN0 Q0 gp0 gn0 VDDA VDDD VSS flexsteer_driver

* dummy switch pairs, so every driver sees the load of bit 9
* a dummy pair with its channel on VSS takes more gate charge than a steering
* pair, so a driver gets about 0.67 dummy pair for each master switch it lacks,
* less about 0.3 for each slave switch it has. the counts were trimmed on the
* glitch bench's gate crossing times.
* never tie a dummy channel to a bit's current node: its charge is then
* steered into the outputs, 18 to 43 pV-s at midscale
xdummy0_0 VSS gp0 gn0 VSS VSS VSS flexsteer_switch
xdummy0_1 VSS gp0 gn0 VSS VSS VSS flexsteer_switch
xdummy0_2 VSS gp0 gn0 VSS VSS VSS flexsteer_switch
xdummy0_3 VSS gp0 gn0 VSS VSS VSS flexsteer_switch
xdummy0_4 VSS gp0 gn0 VSS VSS VSS flexsteer_switch
xdummy0_5 VSS gp0 gn0 VSS VSS VSS flexsteer_switch
xdummy0_6 VSS gp0 gn0 VSS VSS VSS flexsteer_switch
xdummy0_7 VSS gp0 gn0 VSS VSS VSS flexsteer_switch
xdummy0_8 VSS gp0 gn0 VSS VSS VSS flexsteer_switch
xdummy0_9 VSS gp0 gn0 VSS VSS VSS flexsteer_switch
xdummy1_0 VSS gp1 gn1 VSS VSS VSS flexsteer_switch
xdummy1_1 VSS gp1 gn1 VSS VSS VSS flexsteer_switch
xdummy1_2 VSS gp1 gn1 VSS VSS VSS flexsteer_switch
xdummy1_3 VSS gp1 gn1 VSS VSS VSS flexsteer_switch
xdummy1_4 VSS gp1 gn1 VSS VSS VSS flexsteer_switch
xdummy1_5 VSS gp1 gn1 VSS VSS VSS flexsteer_switch
xdummy1_6 VSS gp1 gn1 VSS VSS VSS flexsteer_switch
xdummy1_7 VSS gp1 gn1 VSS VSS VSS flexsteer_switch
xdummy1_8 VSS gp1 gn1 VSS VSS VSS flexsteer_switch
xdummy1_9 VSS gp1 gn1 VSS VSS VSS flexsteer_switch
xdummy2_0 VSS gp2 gn2 VSS VSS VSS flexsteer_switch
xdummy2_1 VSS gp2 gn2 VSS VSS VSS flexsteer_switch
xdummy2_2 VSS gp2 gn2 VSS VSS VSS flexsteer_switch
xdummy2_3 VSS gp2 gn2 VSS VSS VSS flexsteer_switch
xdummy2_4 VSS gp2 gn2 VSS VSS VSS flexsteer_switch
xdummy2_5 VSS gp2 gn2 VSS VSS VSS flexsteer_switch
xdummy2_6 VSS gp2 gn2 VSS VSS VSS flexsteer_switch
xdummy2_7 VSS gp2 gn2 VSS VSS VSS flexsteer_switch
xdummy2_8 VSS gp2 gn2 VSS VSS VSS flexsteer_switch
xdummy2_9 VSS gp2 gn2 VSS VSS VSS flexsteer_switch
xdummy3_0 VSS gp3 gn3 VSS VSS VSS flexsteer_switch
xdummy3_1 VSS gp3 gn3 VSS VSS VSS flexsteer_switch
xdummy3_2 VSS gp3 gn3 VSS VSS VSS flexsteer_switch
xdummy3_3 VSS gp3 gn3 VSS VSS VSS flexsteer_switch
xdummy3_4 VSS gp3 gn3 VSS VSS VSS flexsteer_switch
xdummy3_5 VSS gp3 gn3 VSS VSS VSS flexsteer_switch
xdummy3_6 VSS gp3 gn3 VSS VSS VSS flexsteer_switch
xdummy3_7 VSS gp3 gn3 VSS VSS VSS flexsteer_switch
xdummy3_8 VSS gp3 gn3 VSS VSS VSS flexsteer_switch
xdummy3_9 VSS gp3 gn3 VSS VSS VSS flexsteer_switch
xdummy4_0 VSS gp4 gn4 VSS VSS VSS flexsteer_switch
xdummy4_1 VSS gp4 gn4 VSS VSS VSS flexsteer_switch
xdummy4_2 VSS gp4 gn4 VSS VSS VSS flexsteer_switch
xdummy4_3 VSS gp4 gn4 VSS VSS VSS flexsteer_switch
xdummy4_4 VSS gp4 gn4 VSS VSS VSS flexsteer_switch
xdummy4_5 VSS gp4 gn4 VSS VSS VSS flexsteer_switch
xdummy4_6 VSS gp4 gn4 VSS VSS VSS flexsteer_switch
xdummy4_7 VSS gp4 gn4 VSS VSS VSS flexsteer_switch
xdummy4_8 VSS gp4 gn4 VSS VSS VSS flexsteer_switch
xdummy5_0 VSS gp5 gn5 VSS VSS VSS flexsteer_switch
xdummy5_1 VSS gp5 gn5 VSS VSS VSS flexsteer_switch
xdummy5_2 VSS gp5 gn5 VSS VSS VSS flexsteer_switch
xdummy5_3 VSS gp5 gn5 VSS VSS VSS flexsteer_switch
xdummy5_4 VSS gp5 gn5 VSS VSS VSS flexsteer_switch
xdummy5_5 VSS gp5 gn5 VSS VSS VSS flexsteer_switch
xdummy5_6 VSS gp5 gn5 VSS VSS VSS flexsteer_switch
xdummy5_7 VSS gp5 gn5 VSS VSS VSS flexsteer_switch
xdummy5_8 VSS gp5 gn5 VSS VSS VSS flexsteer_switch
xdummy5_9 VSS gp5 gn5 VSS VSS VSS flexsteer_switch
xdummy6_0 VSS gp6 gn6 VSS VSS VSS flexsteer_switch
xdummy6_1 VSS gp6 gn6 VSS VSS VSS flexsteer_switch
xdummy6_2 VSS gp6 gn6 VSS VSS VSS flexsteer_switch
xdummy6_3 VSS gp6 gn6 VSS VSS VSS flexsteer_switch
xdummy6_4 VSS gp6 gn6 VSS VSS VSS flexsteer_switch
xdummy6_5 VSS gp6 gn6 VSS VSS VSS flexsteer_switch
xdummy6_6 VSS gp6 gn6 VSS VSS VSS flexsteer_switch
xdummy6_7 VSS gp6 gn6 VSS VSS VSS flexsteer_switch
xdummy6_8 VSS gp6 gn6 VSS VSS VSS flexsteer_switch
xdummy7_0 VSS gp7 gn7 VSS VSS VSS flexsteer_switch
xdummy7_1 VSS gp7 gn7 VSS VSS VSS flexsteer_switch
xdummy7_2 VSS gp7 gn7 VSS VSS VSS flexsteer_switch
xdummy7_3 VSS gp7 gn7 VSS VSS VSS flexsteer_switch
xdummy7_4 VSS gp7 gn7 VSS VSS VSS flexsteer_switch
xdummy7_5 VSS gp7 gn7 VSS VSS VSS flexsteer_switch
xdummy7_6 VSS gp7 gn7 VSS VSS VSS flexsteer_switch
xdummy7_7 VSS gp7 gn7 VSS VSS VSS flexsteer_switch
xdummy8_0 VSS gp8 gn8 VSS VSS VSS flexsteer_switch
xdummy8_1 VSS gp8 gn8 VSS VSS VSS flexsteer_switch
xdummy8_2 VSS gp8 gn8 VSS VSS VSS flexsteer_switch
xdummy8_3 VSS gp8 gn8 VSS VSS VSS flexsteer_switch
xdummy8_4 VSS gp8 gn8 VSS VSS VSS flexsteer_switch
xdummy8_5 VSS gp8 gn8 VSS VSS VSS flexsteer_switch

* estimated wire loads
cw_ub9 ub9 VSS 40f
cw_ub8 ub8 VSS 25f
cw_ub7 ub7 VSS 15f
cw_ub6 ub6 VSS 10f
cw_ub5 ub5 VSS 8f
cw_slave_in slave_in VSS 10f
cw_sb0 sb0 VSS 5f
cw_sb1 sb1 VSS 5f
cw_sb2 sb2 VSS 5f
cw_sb3 sb3 VSS 7f
cw_sb4 sb4 VSS 10f
cw_dump dump VSS 5f
cw_gp0 gp0 VSS 10f
cw_gn0 gn0 VSS 10f
cw_gp1 gp1 VSS 10f
cw_gn1 gn1 VSS 10f
cw_gp2 gp2 VSS 10f
cw_gn2 gn2 VSS 10f
cw_gp3 gp3 VSS 10f
cw_gn3 gn3 VSS 10f
cw_gp4 gp4 VSS 10f
cw_gn4 gn4 VSS 10f
cw_gp5 gp5 VSS 10f
cw_gn5 gn5 VSS 10f
cw_gp6 gp6 VSS 10f
cw_gn6 gn6 VSS 10f
cw_gp7 gp7 VSS 10f
cw_gn7 gn7 VSS 10f
cw_gp8 gp8 VSS 10f
cw_gn8 gn8 VSS 10f
cw_gp9 gp9 VSS 10f
cw_gn9 gn9 VSS 10f
cw_vslv vslv VSS 20f
cw_ioutp IOUTP VSS 50f
cw_ioutn IOUTN VSS 50f
.ends flexsteer_core
