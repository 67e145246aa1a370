* a gated cell's header only, ports in another order than the contract's
.subckt scpa_cell VSS TOP GN GP PHNB
+ PHP EN VDRV VDD
.ends scpa_cell
