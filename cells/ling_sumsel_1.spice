* ling_sumsel_1: sum select of bit 3, carry in both polarities
* Written by ling.generate from the cell description in ling/library.py. Do not edit.
.subckt ling_sumsel_1 S E G T_N C C_N VDD VSS
XN1 T T_N VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XP2 T T_N VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN3 NEG G VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XN4 NEG E VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XP5 NEG E NEG_p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP6 NEG_p1 G VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN7 S E S_n1 VSS sg13_lv_nmos w=1.28u l=0.13u ng=2 m=1
XN8 S_n1 G VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XN9 S_n1 T S_n2 VSS sg13_lv_nmos w=1.28u l=0.13u ng=2 m=1
XN10 S_n2 C VSS VSS sg13_lv_nmos w=1.28u l=0.13u ng=2 m=1
XN11 S NEG S_n3 VSS sg13_lv_nmos w=1.28u l=0.13u ng=2 m=1
XN12 S_n3 T_N VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XN13 S_n3 C_N VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XP14 S NEG S_p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP15 S C_N S_p2 VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
XP16 S_p2 T_N S_p1 VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
XP17 S_p1 E VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP18 S_p1 T S_p3 VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
XP19 S_p1 C S_p3 VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
XP20 S_p3 G VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
.ends
