* ling_h_1: Ling H of a 4-bit slice in one stage
* Written by ling.generate from the cell description in ling/library.py. Do not edit.
.subckt ling_h_1 H_N A0 B0 A1 B1 A2 B2 A3 B3 VDD VSS
XN1 H_N A3 H_N_n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN2 H_N_n1 B3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN3 H_N B2 H_N_n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN4 H_N_n2 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN5 H_N A2 H_N_n3 VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
XN6 H_N B2 H_N_n3 VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
XN7 H_N_n3 B1 H_N_n4 VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
XN8 H_N_n3 A1 H_N_n4 VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
XN9 H_N_n4 A0 H_N_n5 VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
XN10 H_N_n5 B0 VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
XN11 H_N_n3 A1 H_N_n6 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN12 H_N_n6 B1 VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
XP13 H_N A3 H_N_p1 VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
XP14 H_N B3 H_N_p1 VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
XP15 H_N_p1 A2 H_N_p2 VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
XP16 H_N_p2 B2 VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
XP17 H_N_p1 A2 H_N_p3 VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
XP18 H_N_p1 B2 H_N_p3 VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
XP19 H_N_p3 A1 H_N_p4 VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
XP20 H_N_p4 B1 VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
XP21 H_N_p3 B1 H_N_p5 VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
XP22 H_N_p3 A1 H_N_p5 VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
XP23 H_N_p5 A0 VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
XP24 H_N_p5 B0 VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
.ends
