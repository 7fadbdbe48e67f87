* ling_pg_1: bit generate, transmit and propagate
* Written by ling.generate from the cell description in ling/library.py. Do not edit.
.subckt ling_pg_1 G_N T_N P A B VDD VSS
XN1 G_N A G_N_n1 VSS sg13_lv_nmos w=1.46u l=0.13u ng=2 m=1
XN2 G_N_n1 B VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
XP3 G_N A VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XP4 G_N B VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XN5 T_N A VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
XN6 T_N B VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
XP7 T_N A T_N_p1 VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XP8 T_N_p1 B VDD VDD sg13_lv_pmos w=2.02u l=0.13u ng=2 m=1
XN9 TN A VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
XN10 TN B VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
XP11 TN A TN_p1 VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XP12 TN_p1 B VDD VDD sg13_lv_pmos w=2.02u l=0.13u ng=2 m=1
XN13 P A P_n1 VSS sg13_lv_nmos w=1.46u l=0.13u ng=2 m=1
XN14 P_n1 B VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
XN15 P TN VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
XP16 P TN P_p1 VDD sg13_lv_pmos w=2.02u l=0.13u ng=2 m=1
XP17 P_p1 A VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
XP18 P_p1 B VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1
.ends
