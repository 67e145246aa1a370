* test input written by hand for tests/test_bench_*.py: the top .subckt
* header of the 64-cell PA with the ports of the interface contract of
* part 1b (two probes a side, near and far), in a shuffled order; no body
.subckt scpa_pa64 GP_NFAR TOP_P TOP_N VDD VDRV VSS PHP_P PHNB_P PHP_N PHNB_N
+ B0 B1 B2 B3 B4 B5 B6 GP_PNEAR GN_PNEAR GN_NFAR GP_PFAR GN_PFAR GP_NNEAR GN_NNEAR
.ends scpa_pa64
