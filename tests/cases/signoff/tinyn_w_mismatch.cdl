* Test input: the schematic of tests/fixtures/signoff/tinyn_w_mismatch.lvsdb.txt
* (W 1.000002 um against the layout's 1 um).
.subckt TINYN D G S B
MN1 D G S B sg13_lv_nmos w=1.000002u l=0.13u
.ends TINYN
