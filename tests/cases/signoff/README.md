# Sign-off test inputs

Written for tests/test_signoff_*.py; each file's role:

- `rdb_*.lyrdb.xml`: small KLayout report databases (two-rule case, garbled
  by cutting it mid-element, an item in an undeclared category, a wrong root
  element, no `<items>`). Named `.lyrdb.xml` because `.lyrdb` is ignored by
  git; the tests copy them to `.lyrdb` names where a run folder is needed.
- `drc_driver_{pass,fail}.log.txt`, `drc_main.log.txt`, `drc_maximal.log.txt`,
  `drc_antenna.log.txt`: the lines
  of the kit's run_drc.py driver log and of each deck's own log that the DRC
  parser reads (completion lines, verdict, violated rules), copied from runs
  on a two-rectangle layout (`.txt` because `*.log` is ignored by git); the
  antenna log is whole (it has no completion line: the parser looks for its
  last rule, Ant.i).
- `spice_*.sp`, `spice_schematic_small.cdl`: small netlists for the SPICE
  reader and the extraction comparison (the CDL is spice_schematic_small.sp
  with M element lines: the check compares with both).
- `compose_*`: a small case of the extraction by composition: the top's
  ngspice netlist and CDL (`compose_top.spice`, `.cdl`: two inverters in a
  chain), the inverter's extracted netlist with its ports in another
  order (`compose_inv_extracted.spice`) and the top's wiring as
  klayout-pex writes it (`compose_wiring.spice`: labelled nets, a second
  piece of VSS, the substrate node `sub!`). Written here, not copied from
  runs.
- `tinyn*.cdl`: the schematic netlists of the three tinyn .lvsdb fixtures in
  tests/fixtures/signoff/ (the LVS judge reads the netlist the deck compared
  for the MOS finger counts).

Real reports copied from runs live in tests/fixtures/signoff/.
