* an inverter alone: no p-channel device of an output stack on VDD
.subckt lone Y A VDD VSS
X0 VDD A Y VDD sg13_lv_pmos w=1u l=0.13u
X1 VSS A Y VSS sg13_lv_nmos w=0.64u l=0.13u
X2 VSS Y Y VSS sg13_lv_nmos w=0.64u l=0.13u
.ends lone
