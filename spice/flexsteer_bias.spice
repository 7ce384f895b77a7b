* loop nodes come out in pairs so that the stability bench can open each loop
.subckt flexsteer_bias_loops TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VR1 VR2 VCAS VSLV VDDA VDDD VSS
+ VGA VG REPOUT REPIN VFA VFG
xreference VGA VG IREF NS VDDA VSS IBIAS flexsteer_bias_reference
xtrim TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IREF NS VPSET VPC VDDA VDDD VSS IBIAS flexsteer_bias_trim
xservo REPIN REPOUT RSW VFA VFG VR1 VR2 IBIAS VPSET VPC VDDA VSS flexsteer_bias_servo
xreplica RSW VAREP VR1 VR2 VCAS VDDA VSS flexsteer_master_unit
xcascode VPSET VAREP IBIAS VCAS VSLV VDDA VSS flexsteer_bias_cascode
.ends

.subckt flexsteer_bias TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VR1 VR2 VCAS VSLV VDDA VDDD VSS
xloops TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VR1 VR2 VCAS VSLV VDDA VDDD VSS
+ VG VG REPOUT REPOUT VFG VFG flexsteer_bias_loops
.ends
