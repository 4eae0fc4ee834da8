* eftrack_buf_2 schematic: input inverter and a two-finger output inverter
.SUBCKT eftrack_buf_2 X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 ab A VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP0 ab A VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MN1 X ab VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 X ab VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 X ab VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 X ab VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
