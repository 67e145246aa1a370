* Test input: the schematic of tests/fixtures/signoff/tinyn_match.lvsdb.txt
* (one nMOS, W 1 um, one finger).
.subckt TINYN D G S B
MN1 D G S B sg13_lv_nmos w=1u l=0.13u
.ends TINYN
