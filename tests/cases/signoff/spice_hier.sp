* Test input: a two-level ngspice netlist like the generator's, with a
* continuation line, a trailing comment and a named .ends.
.subckt unit A B VDD VSS
XMN OUT A VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8 $ eight 4 um fingers
XMP OUT B VDD VDD sg13_lv_pmos w=80u
+ l=0.13u ng=16
XC1 A OUT cap_cmim w=18.205u l=18.205u
.ends unit

.subckt top IN0 IN1 VDD VSS
X0 IN0 IN1 VDD VSS unit
X1 IN1 IN0 VDD VSS unit
.ends top
