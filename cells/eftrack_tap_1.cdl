* eftrack_tap_1 schematic: substrate tie to VSS, NWell tie to VDD
.SUBCKT eftrack_tap_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
