* stack_unequal: a two-finger clocked inverter whose enable devices are narrower than its data devices
.SUBCKT stack_unequal Z A EN EN_B VDD VSS
*.PININFO A:I EN:I EN_B:I Z:O VDD:B VSS:B
MN1 n1 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 Z EN n1 VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN3 n2 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 Z EN n2 VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MP1 p1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Z EN_B p1 VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP3 p2 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 Z EN_B p2 VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
.ENDS
