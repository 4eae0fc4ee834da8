* eftrack_ebufn_2_data_out schematic: tri-state buffer, data devices next to the output in both stacks
.SUBCKT eftrack_ebufn_2_data_out Z A TE_B VDD VSS
*.PININFO A:I TE_B:I Z:O VDD:B VSS:B
MN0 ab A VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP0 ab A VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MN1 te TE_B VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP1 te TE_B VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MN2 n4 te VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 Z ab n4 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 n5 te VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN5 Z ab n5 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 p4 TE_B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 Z ab p4 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 p5 TE_B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP5 Z ab p5 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
