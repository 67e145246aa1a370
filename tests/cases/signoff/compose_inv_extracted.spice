* Test input (extraction by composition): inv of compose_top.spice as
* klayout-pex writes it from the flattened cell: its ports in an order of
* its own, a device a finger, parasitic capacitors.
.SUBCKT inv VSS Y A VDD
X$1 Y A VSS VSS sg13_lv_nmos w=1e-06 l=1.3e-07
X$2 VSS A Y VSS sg13_lv_nmos w=1e-06 l=1.3e-07
X$3 Y A VDD VDD sg13_lv_pmos w=3e-06 l=1.3e-07
Cext_1 A VSS 0.2f
Cext_2 Y VDD 0.1f
.ENDS inv
