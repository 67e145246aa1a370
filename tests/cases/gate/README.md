# Inputs of the gate tests (tests/test_gate_*.py)

Written here for the tests; every figure in these files is made up (the
JSON files say so in their `note`), none was measured. They are consistent
in the results file's own terms (p_out_dbm = 10 log10(p_out_w / 1 mW),
de = p_out_w / p_s_w as a fraction, every run with p_drv_w and gap_in_s,
the gaps at the switch gates null at code 0 and gap_s the smaller of the
two elsewhere, probe_gaps with one probe a side ("cell0", the slice) or
two ("near", "far", the pa64 files) whose least gaps are the run's, and
the currents: i_sw_avg_a = p_s_w / 1 V, i_drv_avg_a = p_drv_w / 1.2 V,
peaks and the output ports' RMS and peak made up from them) unless the
file exists to break that.

- results_slice4.json             a well-formed slice results file (codes 0..4, three corners, both netlists: the 30 planned runs of params/slice4.toml)
- results_garbled.json            the first 700 bytes of results_slice4.json (not JSON)
- results_de_percent.json         de written in percent instead of the fraction P_out/P_s
- results_pa64_met.json           code 64 at three corners; P_out 8.01 dBm at slow, above elsewhere
- results_pa64_pout_slow_low.json the same with P_out 7.99 dBm at the slow corner only
- results_ldo_stretch_missed.json `figures` only: start-up exactly 2 us (strict row) and PSRR 29.9 dB at slow
- reports/<step>.json             passed step reports; lvs_failed.json and drc_garbled.json break one.
                                  tests/conftest_gate.py writes drc, lvs, pex and sim over a copy of
                                  the built slice4 with these bodies, adding the "products" (SHA-256
                                  of the files each step judges) and, for pex, a made-up extracted
                                  netlist under "netlist"; copied as they are, they name no products
- reports/refcheck.json           a passed reference-check report (aster.bench.reference) with a made-up
                                  reference near results_slice4.json at code 4; conftest_gate.py writes
                                  it with its products (params/slice4.toml, scpa_unit.json)
- met_rows_*.toml                 test copies of spec/met_rows.toml
