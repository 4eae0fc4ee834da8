* eftrack_tiehi schematic: L_HI held high by a p-channel device whose gate an n-channel device holds low
.SUBCKT eftrack_tiehi L_HI VDD VSS
*.PININFO L_HI:O VDD:B VSS:B
MN0 nlo L_HI VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP0 L_HI nlo VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
.ENDS
