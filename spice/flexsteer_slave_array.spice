.subckt flexsteer_slave_array S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31 IN VSLV VSS

xs0 S0 IN VSLV VSS flexsteer_slave_unit
xs1 S1 IN VSLV VSS flexsteer_slave_unit
xs2 S2 IN VSLV VSS flexsteer_slave_unit
xs3 S3 IN VSLV VSS flexsteer_slave_unit
xs4 S4 IN VSLV VSS flexsteer_slave_unit
xs5 S5 IN VSLV VSS flexsteer_slave_unit
xs6 S6 IN VSLV VSS flexsteer_slave_unit
xs7 S7 IN VSLV VSS flexsteer_slave_unit
xs8 S8 IN VSLV VSS flexsteer_slave_unit
xs9 S9 IN VSLV VSS flexsteer_slave_unit
xs10 S10 IN VSLV VSS flexsteer_slave_unit
xs11 S11 IN VSLV VSS flexsteer_slave_unit
xs12 S12 IN VSLV VSS flexsteer_slave_unit
xs13 S13 IN VSLV VSS flexsteer_slave_unit
xs14 S14 IN VSLV VSS flexsteer_slave_unit
xs15 S15 IN VSLV VSS flexsteer_slave_unit
xs16 S16 IN VSLV VSS flexsteer_slave_unit
xs17 S17 IN VSLV VSS flexsteer_slave_unit
xs18 S18 IN VSLV VSS flexsteer_slave_unit
xs19 S19 IN VSLV VSS flexsteer_slave_unit
xs20 S20 IN VSLV VSS flexsteer_slave_unit
xs21 S21 IN VSLV VSS flexsteer_slave_unit
xs22 S22 IN VSLV VSS flexsteer_slave_unit
xs23 S23 IN VSLV VSS flexsteer_slave_unit
xs24 S24 IN VSLV VSS flexsteer_slave_unit
xs25 S25 IN VSLV VSS flexsteer_slave_unit
xs26 S26 IN VSLV VSS flexsteer_slave_unit
xs27 S27 IN VSLV VSS flexsteer_slave_unit
xs28 S28 IN VSLV VSS flexsteer_slave_unit
xs29 S29 IN VSLV VSS flexsteer_slave_unit
xs30 S30 IN VSLV VSS flexsteer_slave_unit
xs31 S31 IN VSLV VSS flexsteer_slave_unit

.ends
