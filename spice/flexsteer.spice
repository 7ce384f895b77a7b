.subckt flexsteer CLK RST_N D0 D1 D2 D3 D4 D5 D6 D7 D8 D9
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IOUTP IOUTN VDDA VDDD VSS

xregister CLK RST_N D0 D1 D2 D3 D4 D5 D6 D7 D8 D9
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9
+ VDDD VSS flexsteer_register

xcore TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9
+ IOUTP IOUTN VDDA VDDD VSS flexsteer_core

* estimated wire loads, equal on every flop output
cw_q0 q0 VSS 3f
cw_q1 q1 VSS 3f
cw_q2 q2 VSS 3f
cw_q3 q3 VSS 3f
cw_q4 q4 VSS 3f
cw_q5 q5 VSS 3f
cw_q6 q6 VSS 3f
cw_q7 q7 VSS 3f
cw_q8 q8 VSS 3f
cw_q9 q9 VSS 3f
cw_qn0 qn0 VSS 3f
cw_qn1 qn1 VSS 3f
cw_qn2 qn2 VSS 3f
cw_qn3 qn3 VSS 3f
cw_qn4 qn4 VSS 3f
cw_qn5 qn5 VSS 3f
cw_qn6 qn6 VSS 3f
cw_qn7 qn7 VSS 3f
cw_qn8 qn8 VSS 3f
cw_qn9 qn9 VSS 3f
cw_ioutp IOUTP VSS 30f
cw_ioutn IOUTN VSS 30f
.ends flexsteer
