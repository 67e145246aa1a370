* test input: gated slice header with a port that has no role in
* bench_roles (SUB)
.subckt scpa_slice4 TOP_P TOP_N VDD VDRV VSS PHP_P PHNB_P PHP_N PHNB_N B0 B1 B2
+ GP_P0 GN_P0 GP_N0 GN_N0 SUB
.ends scpa_slice4
