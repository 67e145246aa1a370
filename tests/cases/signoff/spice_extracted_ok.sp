* Test input: a flat extracted netlist matching spice_hier.sp's top cell for
* sg13_lv_nmos in finger count and size (two 4 um fingers instead of 16 are
* enough for the reader tests), with parasitic capacitors.
.SUBCKT top VSS IN0 IN1 VDD
X$1 \$5 IN0 VSS VSS sg13_lv_nmos w=4e-06 l=1.3e-07 as=1e-12
+ ad=1e-12
X$2 \$6 IN1 VSS VSS sg13_lv_nmos w=4e-06 l=1.3e-07
Cext_1 \$5 IN0 0.5f
Cext_2 \$6 VDD 1.25f
Cext_3 IN0 IN1 0.01f
.ENDS top
