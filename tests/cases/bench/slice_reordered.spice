* test input: a slice header whose ports are in another order than the
* generator contract (as an extraction tool may write them), with a
* continuation line and a parameter; devices are not needed by the test.
.subckt scpa_unit GP GN TOP VDD VSS
.ends scpa_unit
.SUBCKT scpa_slice4 VSS GN_N3 GN_N2 GN_N1 GN_N0 GP_N3 GP_N2 GP_N1 GP_N0
+ gn_p3 gn_p2 gn_p1 gn_p0 gp_p3 gp_p2 gp_p1 gp_p0 TOP_N VDD TOP_P params: dummy=1
.ENDS scpa_slice4
