* a column of two bitcells in the form of an extraction, written for the tests
.subckt col BL0 BLB0 WL0 WL1 VDD VSS
X0 BL0__a1 WL0 q0 VSS sg13_lv_nmos ad=0.1245p pd=1.32u as=0.1125p ps=1.19u w=0.15u l=0.13u pre_layout=0
X1 q1 WL1 BL0 VSS sg13_lv_nmos ad=0.1125p pd=1.19u as=0.1245p ps=1.32u w=0.15u l=0.13u pre_layout=0
X2 BLB0 WL0 qb0 VSS sg13_lv_nmos ad=0.1245p pd=1.32u as=0.1125p ps=1.19u w=0.15u l=0.13u pre_layout=0
C0 BL0 VSS 2.5f
C1 BL0__a1 VDD 1.5e-15
C2 VSS BL0__a2 500a
C3 BLB0 VSS 4f
C4 BL0x VSS 7f
R0 BL0 BL0__a1 12.5
.ends col
