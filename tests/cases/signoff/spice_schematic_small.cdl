* Test input: the CDL of spice_schematic_small.sp (M element lines).
.subckt top IN0 IN1 VDD VSS
MA OA IN0 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
MB OB IN1 VSS VSS sg13_lv_nmos w=4u l=0.13u
.ends top
