* bias, every bit steered to OUTP, bit 9 through its own probe; the bench drives TRIM0 to TRIM4
xbias TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VR1 VR2 VCAS VSLV VDDA VDDD 0 flexsteer_bias

* code 1023, units in index order
xarray U0 B5 B6 B6 B7 B7 B7 B7 B8 B8 B8 B8 B8 B8 B8 B8
+ B9 B9 B9 B9 B9 B9 B9 B9 B9 B9 B9 B9 B9 B9 B9 B9
+ VR1 VR2 VCAS VDDA VDDA 0 flexsteer_master_array
xslave D B0 B1 B1 B2 B2 B2 B2 B3 B3 B3 B3 B3 B3 B3 B3
+ B4 B4 B4 B4 B4 B4 B4 B4 B4 B4 B4 B4 B4 B4 B4 B4
+ U0 VSLV 0 flexsteer_slave_array

* switches, all steered to OUTP
vbit9 OUTP OUT9 0
xs5_0 B5 VDDA 0 OUTP VDDA 0 flexsteer_switch
xs6_0 B6 VDDA 0 OUTP VDDA 0 flexsteer_switch
xs6_1 B6 VDDA 0 OUTP VDDA 0 flexsteer_switch
xs7_0 B7 VDDA 0 OUTP VDDA 0 flexsteer_switch
xs7_1 B7 VDDA 0 OUTP VDDA 0 flexsteer_switch
xs7_2 B7 VDDA 0 OUTP VDDA 0 flexsteer_switch
xs7_3 B7 VDDA 0 OUTP VDDA 0 flexsteer_switch
xs8_0 B8 VDDA 0 OUTP VDDA 0 flexsteer_switch
xs8_1 B8 VDDA 0 OUTP VDDA 0 flexsteer_switch
xs8_2 B8 VDDA 0 OUTP VDDA 0 flexsteer_switch
xs8_3 B8 VDDA 0 OUTP VDDA 0 flexsteer_switch
xs8_4 B8 VDDA 0 OUTP VDDA 0 flexsteer_switch
xs8_5 B8 VDDA 0 OUTP VDDA 0 flexsteer_switch
xs8_6 B8 VDDA 0 OUTP VDDA 0 flexsteer_switch
xs8_7 B8 VDDA 0 OUTP VDDA 0 flexsteer_switch
xs9_0 B9 VDDA 0 OUT9 VDDA 0 flexsteer_switch
xs9_1 B9 VDDA 0 OUT9 VDDA 0 flexsteer_switch
xs9_2 B9 VDDA 0 OUT9 VDDA 0 flexsteer_switch
xs9_3 B9 VDDA 0 OUT9 VDDA 0 flexsteer_switch
xs9_4 B9 VDDA 0 OUT9 VDDA 0 flexsteer_switch
xs9_5 B9 VDDA 0 OUT9 VDDA 0 flexsteer_switch
xs9_6 B9 VDDA 0 OUT9 VDDA 0 flexsteer_switch
xs9_7 B9 VDDA 0 OUT9 VDDA 0 flexsteer_switch
xs9_8 B9 VDDA 0 OUT9 VDDA 0 flexsteer_switch
xs9_9 B9 VDDA 0 OUT9 VDDA 0 flexsteer_switch
xs9_10 B9 VDDA 0 OUT9 VDDA 0 flexsteer_switch
xs9_11 B9 VDDA 0 OUT9 VDDA 0 flexsteer_switch
xs9_12 B9 VDDA 0 OUT9 VDDA 0 flexsteer_switch
xs9_13 B9 VDDA 0 OUT9 VDDA 0 flexsteer_switch
xs9_14 B9 VDDA 0 OUT9 VDDA 0 flexsteer_switch
xs9_15 B9 VDDA 0 OUT9 VDDA 0 flexsteer_switch
xs0_0 B0 VDDA 0 OUTP VDDA 0 flexsteer_slave_switch
xs1_0 B1 VDDA 0 OUTP VDDA 0 flexsteer_slave_switch
xs2_0 B2 VDDA 0 OUTP VDDA 0 flexsteer_slave_switch
xs3_0 B3 VDDA 0 OUTP VDDA 0 flexsteer_slave_switch
xs3_1 B3 VDDA 0 OUTP VDDA 0 flexsteer_slave_switch
xs4_0 B4 VDDA 0 OUTP VDDA 0 flexsteer_slave_switch
xs4_1 B4 VDDA 0 OUTP VDDA 0 flexsteer_slave_switch
xs4_2 B4 VDDA 0 OUTP VDDA 0 flexsteer_slave_switch
xs4_3 B4 VDDA 0 OUTP VDDA 0 flexsteer_slave_switch
xdump D VDDA 0 VDDA VDDA 0 flexsteer_slave_switch
