"""ngspice benches of the switched-capacitor PA slice.

network: output network (L1 tuning, L2/Cm match) from N, C, fc, r_x, R_L, Q.
deck:    one ngspice deck per (netlist kind, corner, code); the DUT's ports
         by role from the manifest's bench_roles; switch and driver rails,
         phase lines and code bits.
waves:   strict reader of ngspice's wrdata vectors.
dft:     coherent DFT, P_out, P_s, DE, dead times between two switch gates.
run:     the sim step (step(design) -> exit code): run, then measure
         (P_out, P_s, DE, P_drv, the gaps at the switch gates and the
         input gap).
"""
