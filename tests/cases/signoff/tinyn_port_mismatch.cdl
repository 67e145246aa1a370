* Test input: the schematic of tests/fixtures/signoff/tinyn_port_mismatch.lvsdb.txt
* (the bulk port renamed BB).
.subckt TINYN D G S BB
MN1 D G S BB sg13_lv_nmos w=1u l=0.13u
.ends TINYN
