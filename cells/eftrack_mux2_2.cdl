* eftrack_mux2_2 schematic: AOI22 select core with its own S inverter, driving a two-finger output inverter
.SUBCKT eftrack_mux2_2 X A0 A1 S VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
MN0 sb S VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MP0 sb S VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN1 n1 sb VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 xb A0 n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 xb A1 n3 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 n3 S VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 xb sb pm VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MP2 xb A0 pm VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MP3 pm A1 VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MP4 pm S VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MN5 X xb VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN6 X xb VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP5 X xb VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP6 X xb VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
