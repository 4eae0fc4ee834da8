* a schematic whose device line has too few nets
.SUBCKT eftrack_inv_1 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS sg13_lv_nmos
.ENDS
