* Test input (extraction by composition): the top's ngspice netlist as the
* generator writes it: two inverters in a chain, IN -> MID -> OUT.
.subckt inv A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XMP Y A VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
.ends inv

.subckt chain IN OUT VDD VSS
X0 IN MID VDD VSS inv
X1 MID OUT VDD VSS inv
.ends chain
