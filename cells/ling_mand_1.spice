* ling_mand_1: special AND, A inverted into a NOR5
* Written by ling.generate from the cell description in ling/library.py. Do not edit.
.subckt ling_mand_1 Y A B_N C_N D_N E_N VDD VSS
XN1 AN A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP2 AN A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN3 Y AN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN4 Y B_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN5 Y C_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN6 Y D_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN7 Y E_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP8 Y E_N Y_p1 VDD sg13_lv_pmos w=3.36u l=0.13u ng=3 m=1
XP9 Y_p1 D_N Y_p2 VDD sg13_lv_pmos w=3.36u l=0.13u ng=3 m=1
XP10 Y_p2 C_N Y_p3 VDD sg13_lv_pmos w=3.36u l=0.13u ng=3 m=1
XP11 Y_p3 B_N Y_p4 VDD sg13_lv_pmos w=3.36u l=0.13u ng=3 m=1
XP12 Y_p4 AN VDD VDD sg13_lv_pmos w=3.36u l=0.13u ng=3 m=1
.ends
