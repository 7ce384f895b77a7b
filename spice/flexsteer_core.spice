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

* switches, one per master unit of a bit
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
xsw4 sb4 gp4 gn4 IOUTP IOUTN VSS flexsteer_switch
xsw3 sb3 gp3 gn3 IOUTP IOUTN VSS flexsteer_switch
xsw2 sb2 gp2 gn2 IOUTP IOUTN VSS flexsteer_switch
xsw1 sb1 gp1 gn1 IOUTP IOUTN VSS flexsteer_switch
xsw0 sb0 gp0 gn0 IOUTP IOUTN VSS flexsteer_switch

* dump held on into VDDA
xswdump dump VDDD VSS VDDA VDDA VSS flexsteer_switch

* drivers, inverting, so QN feeds the IOUTP side
xdrv9 QN9 Q9 gp9 gn9 VDDD VSS flexsteer_driver
xdrv8 QN8 Q8 gp8 gn8 VDDD VSS flexsteer_driver
xdrv7 QN7 Q7 gp7 gn7 VDDD VSS flexsteer_driver
xdrv6 QN6 Q6 gp6 gn6 VDDD VSS flexsteer_driver
xdrv5 QN5 Q5 gp5 gn5 VDDD VSS flexsteer_driver
xdrv4 QN4 Q4 gp4 gn4 VDDD VSS flexsteer_driver
xdrv3 QN3 Q3 gp3 gn3 VDDD VSS flexsteer_driver
xdrv2 QN2 Q2 gp2 gn2 VDDD VSS flexsteer_driver
xdrv1 QN1 Q1 gp1 gn1 VDDD VSS flexsteer_driver
xdrv0 QN0 Q0 gp0 gn0 VDDD VSS flexsteer_driver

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
cw_sb3 sb3 VSS 5f
cw_sb4 sb4 VSS 5f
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
