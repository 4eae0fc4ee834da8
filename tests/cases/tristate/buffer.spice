* a three-state buffer in the form signoff extract writes, for the supply split
.subckt tsbuf Z A TE_B VDD VSS
X0 VDD A ab VDD sg13_lv_pmos w=1u l=0.13u
X1 VSS A ab VSS sg13_lv_nmos w=0.64u l=0.13u
X2 te TE_B VDD VDD sg13_lv_pmos w=1u l=0.13u
X3 te TE_B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
X4 VDD ab p1 VDD sg13_lv_pmos w=1.12u l=0.13u
X5 p1 TE_B Z VDD sg13_lv_pmos w=1.12u l=0.13u
X6 n1 te Z VSS sg13_lv_nmos w=0.74u l=0.13u
X7 VSS ab n1 VSS sg13_lv_nmos w=0.74u l=0.13u
Cw0 Z VDD 1e-16
.ends tsbuf
