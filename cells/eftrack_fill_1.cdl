* eftrack_fill_1 schematic
.SUBCKT eftrack_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
