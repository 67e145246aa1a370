* test input: two definitions of the gated slice
.subckt scpa_slice4 TOP_P TOP_N VDD VDRV VSS PHP_P PHNB_P PHP_N PHNB_N B0 B1 B2
+ GP_P0 GN_P0 GP_N0 GN_N0
.ends scpa_slice4
.subckt scpa_slice4 TOP_P TOP_N VDD VDRV VSS PHP_P PHNB_P PHP_N PHNB_N B0 B1 B2
+ GP_P0 GN_P0 GP_N0 GN_N0
.ends scpa_slice4
