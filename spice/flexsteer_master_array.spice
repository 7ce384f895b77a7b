.subckt flexsteer_master_array U0 U1 U2 U3 U4 U5 U6 U7 U8 U9 U10 U11 U12 U13 U14 U15 U16 U17 U18 U19 U20 U21 U22 U23 U24 U25 U26 U27 U28 U29 U30 U31 VR1 VR2 VCAS VCAS0 VDDA VSS

xu0 U0 va0 VR1 VR2 VCAS0 VDDA VSS flexsteer_master_unit
xu1 U1 va1 VR1 VR2 VCAS VDDA VSS flexsteer_master_unit
xu2 U2 va2 VR1 VR2 VCAS VDDA VSS flexsteer_master_unit
xu3 U3 va3 VR1 VR2 VCAS VDDA VSS flexsteer_master_unit
xu4 U4 va4 VR1 VR2 VCAS VDDA VSS flexsteer_master_unit
xu5 U5 va5 VR1 VR2 VCAS VDDA VSS flexsteer_master_unit
xu6 U6 va6 VR1 VR2 VCAS VDDA VSS flexsteer_master_unit
xu7 U7 va7 VR1 VR2 VCAS VDDA VSS flexsteer_master_unit
xu8 U8 va8 VR1 VR2 VCAS VDDA VSS flexsteer_master_unit
xu9 U9 va9 VR1 VR2 VCAS VDDA VSS flexsteer_master_unit
xu10 U10 va10 VR1 VR2 VCAS VDDA VSS flexsteer_master_unit
xu11 U11 va11 VR1 VR2 VCAS VDDA VSS flexsteer_master_unit
xu12 U12 va12 VR1 VR2 VCAS VDDA VSS flexsteer_master_unit
xu13 U13 va13 VR1 VR2 VCAS VDDA VSS flexsteer_master_unit
xu14 U14 va14 VR1 VR2 VCAS VDDA VSS flexsteer_master_unit
xu15 U15 va15 VR1 VR2 VCAS VDDA VSS flexsteer_master_unit
xu16 U16 va16 VR1 VR2 VCAS VDDA VSS flexsteer_master_unit
xu17 U17 va17 VR1 VR2 VCAS VDDA VSS flexsteer_master_unit
xu18 U18 va18 VR1 VR2 VCAS VDDA VSS flexsteer_master_unit
xu19 U19 va19 VR1 VR2 VCAS VDDA VSS flexsteer_master_unit
xu20 U20 va20 VR1 VR2 VCAS VDDA VSS flexsteer_master_unit
xu21 U21 va21 VR1 VR2 VCAS VDDA VSS flexsteer_master_unit
xu22 U22 va22 VR1 VR2 VCAS VDDA VSS flexsteer_master_unit
xu23 U23 va23 VR1 VR2 VCAS VDDA VSS flexsteer_master_unit
xu24 U24 va24 VR1 VR2 VCAS VDDA VSS flexsteer_master_unit
xu25 U25 va25 VR1 VR2 VCAS VDDA VSS flexsteer_master_unit
xu26 U26 va26 VR1 VR2 VCAS VDDA VSS flexsteer_master_unit
xu27 U27 va27 VR1 VR2 VCAS VDDA VSS flexsteer_master_unit
xu28 U28 va28 VR1 VR2 VCAS VDDA VSS flexsteer_master_unit
xu29 U29 va29 VR1 VR2 VCAS VDDA VSS flexsteer_master_unit
xu30 U30 va30 VR1 VR2 VCAS VDDA VSS flexsteer_master_unit
xu31 U31 va31 VR1 VR2 VCAS VDDA VSS flexsteer_master_unit

.ends
