* test input: a gated slice header whose ports are in another order than
* the interface contract (as an extraction tool may write them), some in
* lower case, with a continuation line and a parameter; devices are not
* needed by the deck tests.
.subckt scpa_unit GP GN TOP VDD VSS
.ends scpa_unit
.SUBCKT scpa_slice4 VSS GN_N0 GP_N0 gn_p0 gp_p0 b2 b1 B0 PHNB_N PHP_N
+ PHNB_P PHP_P VDRV TOP_N VDD TOP_P params: dummy=1
.ENDS scpa_slice4
