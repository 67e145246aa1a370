* Test input (extraction by composition): klayout-pex's netlist of the
* chain's own wiring: labelled nets, a second piece of VSS (VSS$1) joined
* only through the cells, the substrate node sub! (no taps in the wiring).
.SUBCKT chain IN OUT VDD VSS sub!
Cext_1 IN MID 0.01f
Cext_2 MID sub! 0.3f
Cext_3 VDD VSS$1 0.05f
Cext_4 OUT sub! 0.2f
Cext_5 VSS sub! 1.5f
.ENDS chain
