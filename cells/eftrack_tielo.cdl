* eftrack_tielo schematic: L_LO held low by an n-channel device whose gate a p-channel device holds high
.SUBCKT eftrack_tielo L_LO VDD VSS
*.PININFO L_LO:O VDD:B VSS:B
MN0 L_LO nhi VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 nhi L_LO VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
.ENDS
