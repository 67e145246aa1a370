* test input: two definitions of the slice
.subckt scpa_slice4 TOP_P TOP_N VDD VSS GP_P0 GP_P1 GP_P2 GP_P3 GN_P0 GN_P1 GN_P2 GN_P3
+ GP_N0 GP_N1 GP_N2 GP_N3 GN_N0 GN_N1 GN_N2 GN_N3
.ends scpa_slice4
.subckt scpa_slice4 TOP_P TOP_N VDD VSS GP_P0 GP_P1 GP_P2 GP_P3 GN_P0 GN_P1 GN_P2 GN_P3
+ GP_N0 GP_N1 GP_N2 GP_N3 GN_N0 GN_N1 GN_N2 GN_N3
.ends scpa_slice4
