* eftrack_buf_1 schematic: input inverter and a one-finger output inverter
.SUBCKT eftrack_buf_1 X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 ab A VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MP0 ab A VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN1 X ab VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 X ab VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
