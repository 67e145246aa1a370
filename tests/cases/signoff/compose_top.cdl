* Test input (extraction by composition): compose_top.spice as CDL.
.subckt inv A Y VDD VSS
MN Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
MP Y A VDD VDD sg13_lv_pmos w=3u l=0.13u
.ends inv

.subckt chain IN OUT VDD VSS
X0 IN MID VDD VSS inv
X1 MID OUT VDD VSS inv
.ends chain
