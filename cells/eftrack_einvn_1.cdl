* eftrack_einvn_1 schematic: tri-state inverter, enable devices next to the output in both stacks
.SUBCKT eftrack_einvn_1 Z A TE_B VDD VSS
*.PININFO A:I TE_B:I Z:O VDD:B VSS:B
MN0 te TE_B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP0 te TE_B VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN1 n1 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 Z te n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 p1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Z TE_B p1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
