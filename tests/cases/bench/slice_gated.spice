* test input for the bench (tests/test_bench_*.py), written by hand, not by
* the generator: a gated slice with exactly the ports of the interface
* contract of part 1a ("scpa_slice4"), until the generator draws it.
* 4 gated cells a side, each a switch inverter (the unit cell's sizes:
* nMOS 32 um, pMOS 80 um, L 0.13 um) with a 500 fF cap_cmim, driven from
* VDRV by two paths of NAND2 -> INV -> INV:
*   GP = NAND(EN, PHP) inverted twice (EN = 1: GP = NOT PHP)
*   GN = NAND(EN, PHNB) inverted twice (EN = 1: GN = NOT PHNB)
* (EN = 0: GP = GN = 1, pMOS off and nMOS on). The thermometer decoder is
* small gate logic on VDRV: EN_k = 1 exactly when k < n, n = B2 B1 B0.
* Driver sizes are a guess for the test, not a design.

.subckt tb_inv A Y VDD VSS wn=1u wp=2u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends tb_inv

.subckt tb_nand2 A B Y VDD VSS wn=1u wp=1u
XMN1 Y A X VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMN2 X B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XMPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends tb_nand2

.subckt tb_cell EN PHP PHNB GP GN TOP VDD VDRV VSS
XPN EN PHP P1 VDRV VSS tb_nand2 wn=2u wp=2u
XPI1 P1 P2 VDRV VSS tb_inv wn=2u wp=4u
XPI2 P2 GP VDRV VSS tb_inv wn=8u wp=16u
XNN EN PHNB N1 VDRV VSS tb_nand2 wn=2u wp=2u
XNI1 N1 N2 VDRV VSS tb_inv wn=1u wp=2u
XNI2 N2 GN VDRV VSS tb_inv wn=4u wp=8u
XMN BOT GN VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8
XMP BOT GP VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16
XCMIM TOP BOT cap_cmim w=18.205u l=18.205u
.ends tb_cell

* EN0 = B0|B1|B2, EN1 = B1|B2, EN2 = B2|(B1&B0), EN3 = B2
.subckt tb_dec B0 B1 B2 EN0 EN1 EN2 EN3 VDD VSS
XI0 B0 NB0 VDD VSS tb_inv
XI1 B1 NB1 VDD VSS tb_inv
XI2 B2 NB2 VDD VSS tb_inv
XE1 NB1 NB2 EN1 VDD VSS tb_nand2
XI3 EN1 NEN1 VDD VSS tb_inv
XE0 NB0 NEN1 EN0 VDD VSS tb_nand2
XA10 B1 B0 NA10 VDD VSS tb_nand2
XE2 NB2 NA10 EN2 VDD VSS tb_nand2
XI4 NB2 EN3 VDD VSS tb_inv
.ends tb_dec

.subckt scpa_slice4 TOP_P TOP_N VDD VDRV VSS PHP_P PHNB_P PHP_N PHNB_N B0 B1 B2 GP_P0 GN_P0 GP_N0 GN_N0
XDEC B0 B1 B2 EN0 EN1 EN2 EN3 VDRV VSS tb_dec
XP0 EN0 PHP_P PHNB_P GP_P0 GN_P0 TOP_P VDD VDRV VSS tb_cell
XP1 EN1 PHP_P PHNB_P GP_P1 GN_P1 TOP_P VDD VDRV VSS tb_cell
XP2 EN2 PHP_P PHNB_P GP_P2 GN_P2 TOP_P VDD VDRV VSS tb_cell
XP3 EN3 PHP_P PHNB_P GP_P3 GN_P3 TOP_P VDD VDRV VSS tb_cell
XN0 EN0 PHP_N PHNB_N GP_N0 GN_N0 TOP_N VDD VDRV VSS tb_cell
XN1 EN1 PHP_N PHNB_N GP_N1 GN_N1 TOP_N VDD VDRV VSS tb_cell
XN2 EN2 PHP_N PHNB_N GP_N2 GN_N2 TOP_N VDD VDRV VSS tb_cell
XN3 EN3 PHP_N PHNB_N GP_N3 GN_N3 TOP_N VDD VDRV VSS tb_cell
.ends scpa_slice4
