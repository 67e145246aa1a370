"""ngspice benches of the switched-capacitor PA slice.

network: output network (L1 tuning, L2/Cm match) from N, C, fc, r_x, R_L, Q.
deck:    one ngspice deck per (netlist kind, corner, code).
waves:   strict reader of ngspice's wrdata vectors.
dft:     coherent DFT, P_out, P_s, DE, non-overlap gap.
run:     the sim step (step(design) -> exit code).
"""
