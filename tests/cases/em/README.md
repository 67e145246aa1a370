# Inputs of the current-density tests (tests/test_signoff_em.py)

Written here for the tests; every figure is made up (the files say so in
their `note`), none was measured, and no layout holds these elements.

- manifest.json  a top manifest named scpa_slice4 (the slice's ports and
                 bench_roles) with a made-up "current_paths": 128 cells,
                 64 a side, the nets VDD/VDRV/VSS/TOP_P/TOP_N and 14
                 elements: a wide strap, a narrow strap (Metal1 0.3 um,
                 Metal3 0.25 um) and via arrays on every net, each between
                 0.17 and 0.67 of its limit by section 2.15 with the
                 currents below (topn_m5, 2 mA RMS in a 1.5 um Metal5 strap,
                 is the worst). Two elements carry a peak above their
                 limit (vdd_via1: 4 mA in 3.2 mA; topn_via4: 2 mA in
                 1.6 mA), so judging the peak instead of the average or
                 the RMS fails them.
- results.json   two runs of design slice4: per cell 1 mA average / 4 mA
                 peak on the switch rail, 0.1 / 0.5 mA on the driver rail
                 and 1 mA RMS / 2 mA peak at each output in the first run
                 (i_sw_avg_a 0.128 A over 128 cells, i_top_rms_a 0.064 A
                 over 64 cells a side); the second run half of that.

The tests change copies of these (an element's width, count or cells, a
run's currents) for each case; the gate tests put the same current_paths
into a copy of the built slice4 and add the same currents, scaled by
code / 4, to the runs of tests/cases/gate/results_slice4.json.
