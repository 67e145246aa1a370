* Test input: the schematic for spice_extracted_ok.sp: two one-finger nMOS.
.subckt top IN0 IN1 VDD VSS
XA OA IN0 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XB OB IN1 VSS VSS sg13_lv_nmos w=4u l=0.13u
.ends top
