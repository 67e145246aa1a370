# aster-rail

A 2.2 GHz differential switched-capacitor PA and the capless LDO that feeds
its switch rail, as one hand-over IP on IHP SG13G2. This checkout holds the
spine of the flow: a differential slice of 4 unit cells a side, from typed
parameters through a Rust generator to the kit's DRC and LVS, parasitic
extraction, post-layout ngspice benches at three corners, and the
specification gate with its unmet list.

## Two commands

On a fresh machine of the project's kind (Debian 13 with the process kit
in `$PDK_ROOT`, ngspice, KLayout, Rust and pyenv's Python 3.11 and 3.12),
each of these does all set-up it needs (Python venvs, the Rust build):

    make          # the main job: generate, sign off and gate the default design (slice4)
    make test     # the tests: Rust tests, the whole sign-off (its gate must pass), Python tests and planted faults

`.ci/run` installs the Debian packages the flow calls and runs `make test`'s
targets (test-rust, check, test-python) one by one. It prints the machine's
core count first and, at the end, a table of its parts (package check, Rust
tests, sign-off, Python tests) with their seconds and the total; it fails
when a part fails or the total exceeds 60 minutes (3600 s, fixed in
`.ci/timing.sh`; tests/test_ci_timing.py sets the start back 3601 s and
3599 s).

## Flow

    params/slice4.toml           typed parameters (unit cell, array, bench)
      -> gen/ (Rust: aster-gen)  rule and layer tables, devices, cells built with the
                                 placement and routing helpers, one library of cells, views
      -> build/slice4/           <cell>.gds .lef .spice .cdl .json for every cell of the
                                 library (scpa_unit, the decoder's INV and NAND2, scpa_dec,
                                 scpa_slice4); a GDS holds its sub-cells
      -> drc, lvs, pex           python -m aster drc|lvs|pex   (build/slice4/<step>/report.json)
      -> sim                     python -m aster sim           (ngspice benches, results.json)
      -> check                   python -m aster check         (the gate and its UNMET list)

`make generate|drc|lvs|pex|sim|check` runs one step; `DESIGN=name` picks
`params/name.toml`. `make golden` rewrites the generator's goldens
(tests/cases/golden: `<cell>.txt`, the structural dump, and
`<cell>.flat.txt`, the geometry flattened through the library); nothing
else does.

Inside the generator, each cell is a `Block` (shapes, ports, devices,
instances) built by its own module under `gen/src/cells/`. A finished
block enters one `Library` of unique cells: a cell that places a cell not
in the library, two different cells under one name, or an instance port
connected twice, left unconnected or unknown is an error. An instance
holds its cell, origin and orientation (R0, MX, MY, R180; written to GDS
as STRANS) and connects by port name. Cells are placed by relation
(`place`: arrays, abutment, mirrored rows sharing a rail, pin alignment)
and wired by `route` (straps, buses at the rule table's pitch, via stacks,
a one-row channel router); every writer (GDS, LEF, netlists, manifest,
dumps) reads the cells from the library.

## The design (params/slice4.toml)

- `scpa_unit`, 20.01 x 20.01 um: one sg13_lv_pmos (16 fingers x 5 um,
  L 0.13 um) and one sg13_lv_nmos (8 x 4 um) inverter whose drains drive the
  Metal5 bottom plate of a cap_cmim (MIM 18.205 um square: 500 fF by the kit
  model's area and perimeter terms, which the generator reads from the kit),
  21 x 21 Vmim to the TopMetal1 top plate. Substrate and NWell taps.
  Ports GP GN TOP VDD VSS; the bottom plate is internal.
- `scpa_slice4`, 160.08 x 20.01 um: 4 unit cells a side (P0..P3, N0..N3)
  in one row, top plates of a side joined on TopMetal1 (TOP_P, TOP_N),
  shared VDD and VSS, and each cell's two gates brought out
  (GP_P0..3, GN_P0..3, GP_N0..3, GN_N0..3).

The switch sizes are the measured starting point of the hand-over issue
(32 um / 80 um a cell), the size the 64-cell PA is meant to use.

## Standard cells and the decoder

- `gen/src/cells/stdcells.rs`: sized INV (ports `A Y VDD VSS`) and NAND2
  (`A B Y VDD VSS`; nMOS in series, pMOS in parallel) of sg13_lv_nmos and
  sg13_lv_pmos, drawn with the same device generator as the unit cell.
  Every nMOS of a gate has one size, every pMOS another (finger W, fingers,
  L); a cell is named from its kind and sizes
  (`scpa_inv_n720x1_p1000x1_l130`: 1 finger of 720 nm, 1 of 1000 nm,
  L 130 nm), so two sizes never share a name. All cells share one row
  frame, 8.39 um high (`ROW_H`), worked out from the rule table for
  fingers up to 2 um (nMOS) and 3 um (pMOS); a larger device takes more
  fingers and only widens the cell. VSS rail (Metal1, 1 um) at the bottom,
  VDD rail at the top, each with its substrate or NWell tie; NWell and
  pSD run across the full width at the same height in every cell, so
  cells abut in a row (R0 or MY) and rows mirror (MX) to share a rail.
  Each input is a column (its nMOS below, its pMOS above, gate bars
  joined on poly and Metal1); the output is a Metal2 vertical right of the
  columns; NAND2's series node is a Metal2 band under the nMOS. The pins A,
  B, Y are Metal2 rectangles 0.29 um wide in one pin band (y 3.46 to 3.96
  um in every cell), at least 0.265 um from the cell's sides; a cell draws
  nothing on Metal3 or above, so a parent lands on a pin from above.
- `gen/src/cells/decoder.rs`: `scpa_dec` ([design] decoder_name), the
  thermometer decoder of `gen/src/logic.rs` ([decoder] rows x cols, here
  2 x 2) plus each cell's local enable EN_k = NAND2(RALLB[r],
  NAND2(RSEL[r], COL[c])), the last column's COL tied to VSS. Ports
  `B0 B1 B2 EN0 EN1 EN2 EN3 VDD VSS`; EN_k is high exactly when k < n (n
  the binary code, saturating at 4). Its 18 gates (8 INV, 10 NAND2, all of
  the [decoder] gate size) stand in one row, abutted in netlist order, with
  a tie region at the right end (a Metal2 pad with Via1 on the VSS rail
  for the tied inputs). `route::channel` wires them over the cells:
  Metal3 verticals from the Metal2 pins to one Metal4 track a net (6
  tracks). B and EN pins are Metal3 squares (0.29 um) at the block's top
  edge: each B above the first gate input it drives, each EN above the
  output of the NAND2 driving it, EN0 to EN3 left to right. VDD and VSS
  are the Metal1 rails across the block (VDD is the driver rail: the slice
  ties it to VDRV). 43.49 x 8.39 um.
- Tests: `cargo test` (stdcells: every finger width in range fits the
  frame, ports and names, netlist lines, the Metal spacing of single cells
  and of abutted and mirrored rows; decoder: EN_k against the code for
  every code of 2x2 to 8x8 decoders through `logic::eval`, the instances
  against the gate netlist gate by gate, ports, the Metal spacing and
  connectivity of the flattened block: each net one piece, no two nets
  joined); `tests/test_decoder_sim.py` runs the generated decoder netlist
  alone in ngspice (typical corner, 1.2 V, one run, an operating point per
  code 0..7) and holds EN_k to at least 90 % of the rail when k < n and at
  most 10 % otherwise.
- Sign-off at commit a7ee18f (`make -o .venv/.stamp -o .venv-kpex/.stamp
  generate`, then `python -m aster drc|lvs|pex --design slice4`; the pex
  step ran at df701b2, which lets the unplaced decoder stand beside the
  top cell, on the same generated views):

  | cell | size (um) | kit DRC | LVS (CDL, ngspice) | extraction |
  | --- | --- | --- | --- | --- |
  | scpa_inv_n720x1_p1000x1_l130 | 1.82 x 8.39 | 0 | match, match | passed (1 + 1 fingers) |
  | scpa_nand2_n720x1_p1000x1_l130 | 2.84 x 8.39 | 0 | match, match | passed (2 + 2) |
  | scpa_dec | 43.49 x 8.39 | 0 | match, match (3 circuits, 18 sub-circuits) | passed (28 + 28) |

  Before that, 6 further sizes of INV and NAND2 (fingers of 300 nm to
  3 um, 1 to 5 fingers) were generated by a scratch program and ran kit
  DRC 0 and LVS match against both netlists.

## Sign-off, as run by `make`

- DRC: the kit's KLayout deck through its run_drc.py: main tables, extra
  rules (sg13g2_maximal) and antenna rules; density and fill are left out,
  as the block is not a finished tile. The verdict is the count of items in
  the report database, with each table's report and completion line
  required. The kit deck does not check Vmim; `aster/signoff/vmim.py` holds
  Vmim against the rules of the layout rules' sections 5.21 (TopVia1) and
  6.11 (MIM). It takes the number of MIM devices from the cell's manifest
  (`"devices": {"cap_cmim": n}`): a cell that lists some but has no MIM or
  no Vmim shape is an error; a cell that lists none is reported as "no MIM
  device in this cell: 0 Vmim expected" and fails on any MIM or Vmim shape.
- LVS: the kit's KLayout LVS in deep mode, run twice on every cell: against
  the generated CDL, and against the generated ngspice netlist (a copy in
  which each kit device's `X` line is written as the deck's `M`/`C`/`R`
  element line; an `X` line whose model is neither a `.subckt` of the file
  nor a kit device the conversion knows is an error). A cell passes when
  both match. Each verdict is read from the .lvsdb (circuit, net, device,
  pin and sub-circuit pairs, port-mismatch entries, the layout extraction's
  log). KLayout matches top pins by name, so the step also requires the top
  `.subckt` lines of both netlists to list the manifest's ports in order.
  The deck does not compare gate fingers (its reader keeps W, L and rfmode
  of a MOS line, not `ng`; `ng=4` for `ng=8` at the same W matched): the
  step compares the layout's fingers of each matched MOS device (the .lvsdb
  keeps, for a device combined from parallel fingers, the fingers merged
  into it: 7 more for the unit's 8-finger nMOS, 15 for the 16-finger pMOS)
  with the sum of `ng` of its schematic lines. A device that does not match
  is named with its cell and the parameters that differ. The deck sets no
  tolerance; KLayout's default (relative 1e-6 on W and L) was measured and
  the faults sit just past it.
- Extraction: klayout-pex 0.6.12, 2.5D, `--mode CC`, `--blackbox true`
  (keeps each MIM as a cap_cmim device), on a flattened copy of each cell's
  layout: on the hierarchical GDS it merged the bottom plates of all eight
  cells into one floating node (kept as a test fixture). Every cell with a
  manifest is extracted and checked; the report keeps each under "cells"
  and the top cell's netlist under "netlist" (the bench's input). The
  extracted devices are compared with the CDL and with the ngspice
  netlist: klayout-pex keeps every gate finger a device, so fingers are
  compared (on the slice 64 nMOS, 128 pMOS, 8 cap_cmim; on the unit cell 8,
  16, 1), with their sizes and total W, exactly (fractions of the SPICE
  numbers' decimal text, no rounding), and the nets touching devices are
  counted. One extraction (the tool's nominal stack) is used at every
  device corner: no RC corners are extracted.
- The extracted netlist does not set the MOS models' `pre_layout`, so its
  default of 1 stands in the extracted runs. klayout-pex extracts the
  wiring above the devices but not, as far as its netlist shows, the gate
  to contact fringe inside them that `pre_layout=1` models; the part the
  two share (poly to Metal1) is counted twice. Measured once (extracted,
  typical, code 4, by editing a copy of the netlist): `pre_layout=0` gives
  5.94 dBm, 11.06 mW, 35.5 %; the flow's `pre_layout=1` gives 6.00 dBm,
  11.53 mW, 34.5 %.

## The slice bench

The output network of "RF Switched-Capacitor Power Amplifier Modeling",
Section II.A, eqs. (3)-(6), per side: L1 from the top plate to ground
resonating N*C at 2.2 GHz, L2 in series to u, Cm from u to ground, R_L =
50 ohm between u+ and u-, series R on L1 and L2 for Q = 15. The bench script
computes L1, L2, Cm and the series R from N, C, fc, r_x, R_L and Q. r_x is
20 ohm: the N = 4 array reactance (36 ohm) is more than this match can
present (r_x < R_L/2), see params/slice4.toml. Drive: ideal non-overlapping
pulses at D = 0.8 (10 ps edges, gaps of (1-D)T/2), the negative side half a
period later; idle cells have the nMOS on and the pMOS off. The switch rail
is an ideal 1.0 V source until the LDO exists. Transient: 6 periods
skipped, 2 taken, 2 ps step; P_out from a coherent DFT of u+ - u- over the
taken periods, P_s the mean rail power over the same window, DE = P_out/P_s.
Codes 0..4 run on the schematic and the extracted netlist at the three
corners of the specification (30 runs, one ngspice thread each, in parallel).

Slice figures (not rows of the specification), from `make test` at commit
2f6e723 (the products of later commits are the same until the generator,
params or bench change):

| netlist | corner | code 1 dBm / DE | code 2 | code 3 | code 4 dBm / P_s mW / DE |
|---|---|---|---|---|---|
| schematic | typical | -5.58 / 10.2 % | 0.34 / 20.1 % | 3.69 / 29.1 % | 5.94 / 10.79 / 36.4 % |
| schematic | slow | -5.74 / 9.4 % | 0.16 / 18.6 % | 3.49 / 26.9 % | 5.72 / 10.95 / 34.0 % |
| schematic | fast | -6.01 / 10.0 % | -0.07 / 19.9 % | 3.32 / 29.1 % | 5.63 / 9.92 / 36.9 % |
| extracted | typical | -5.53 / 9.6 % | 0.40 / 18.9 % | 3.75 / 27.5 % | 6.00 / 11.53 / 34.5 % |
| extracted | slow | -5.75 / 8.8 % | 0.15 / 17.5 % | 3.50 / 25.6 % | 5.74 / 11.55 / 32.5 % |
| extracted | fast | -5.94 / 9.4 % | 0.01 / 18.7 % | 3.41 / 27.4 % | 5.74 / 10.73 / 34.9 % |

Cross-checks run by the tests: the DFT against ngspice's own `fourier` on
one bench run, P_s against ngspice's `meas tran avg` of the rail power,
P_out at codes 2 and 4 against a hand analysis of the lossless SCPA
(ratio held between 0.5 and 1), the short bench against a long one
(skip 20, take 4), the network against a complex-impedance calculation.

## The gate and the unmet list

`spec/specification.toml` holds every row of the hand-over brief's table,
each limit as the brief states it (a test reads the brief and compares);
`spec/brief_items.toml` every cell, bench, model, view, check and planted
fault of the brief, built or not, the next release's two items among them;
`spec/met_rows.toml` the rows once met. `make check` prints the sign-off
reports, the slice figures, then one UNMET list: every binding row not
met, every stretch row not met (gating nothing) and every item not built.
At this commit no row of the specification is measured: each needs the
64-cell PA or the LDO. CI passes while the list holds rows; no release is
cut then. A row listed in met_rows.toml that is missed fails CI.

What else fails the gate (each with a test in tests/test_gate_*.py):

- A sign-off report (drc, lvs, pex, sim) missing, failed or garbled.
- A report that does not speak for the design as it is now (printed NOT
  CURRENT): a product changed or removed since the step judged it
  ("older than its products", by `aster.build.verify_products`), a report
  without "products", or one that did not judge a file its step must
  judge in the cells of the build folder's manifests: drc every cell's
  .gds; lvs every cell's .gds, .cdl and .spice; pex those and the
  extracted netlist it names under "netlist"; sim the parameter file, the
  top cell's .spice and, when the results hold extracted runs, that
  extracted netlist. So `python -m aster check` run alone after a layout
  change fails until the steps are run again. The pex step of this commit
  extracts the top cell only, so its report does not judge scpa_unit's
  views and `make check` fails on that until the extraction covers every
  cell.
- A results file that lacks a planned run or holds one not planned: the
  plan is both netlist kinds x the specification's three corners x the
  codes of params/<design>.toml [bench] (30 runs for slice4); the runs are
  named. Results of other bench designs are judged row by row (a missing
  corner or code leaves the row unmet).
- A design without a readable parameter file, or one lacking [design] name
  or [bench] codes.

tests/test_spec_brief.py holds each row's limit, unit and sense, and every
key of its conditions and its corners, against the brief: each value is
read from a phrase of the brief ("D = 80%", "into 50 ohm", "Acceptance:
ngspice transient runs on the extracted netlist", "all 65 codes", "checked
at typical and two extreme corners", ...) or is a project choice the test
lists with its reason (the gap row at n = 64, quiescent current at code 0,
the area read from the macro LEF, no corner for the area). A key the test
does not know fails.

## Planted faults (tests/faults, applied to copies)

A Metal1 rectangle 5 nm under M1.b fails DRC (at M1.b it passes); Vmim
enclosure and spacing 5 nm under their rules fail the Vmim check; a CDL
device W scaled by 1 +/- 2e-6 fails LVS (1 +/- 0.5e-6 matches), and inside
the slice the problem names the unit cell, the device and W; two ports
swapped in the unit cell's `.subckt` line and in the top line fail LVS, in
the CDL and in the ngspice netlist; `ng=8` changed to 4 at the same total W
fails LVS and the extraction check, in the CDL and in the ngspice netlist
(16 is tried on LVS too); a Metal bridge between two nets (a short) and a deleted via array
(an open, `lvs_open.py`: 25 Via4 cuts of the unit's pMOS drain) fail LVS and
keep DRC's counts; a missing or garbled report fails each step; a missing or
empty extracted netlist, one with a device dropped or added, and one with a
size 0.4 nm off, fail extraction. Each layout fault fails its own step only
(the Vmim enclosure fault shrinks the MIM, so its LVS is not claimed).

## Layout of the repository

- `params/` typed design parameters.
- `gen/` the Rust generator (gds21, lef21). In `gen/src/`: the process
  (`rules.rs`, `layers.rs`, `kit.rs`, `params.rs`), geometry and device
  generators (`geom.rs`, `devices.rs`), the cell model (`block.rs`:
  shapes, ports, devices, instances; `library.rs`: the library of unique
  cells and its flattening), placement and routing helpers (`place.rs`,
  `route.rs`), one module a cell (`cells/unit.rs`, `cells/slice.rs`,
  `cells/stdcells.rs`, `cells/decoder.rs`; `cells/mod.rs` builds the
  library), and the writers (`gds_out.rs`,
  `lef_out.rs`, `netlist_out.rs`, `manifest.rs`, `dump.rs`). Its tests are
  in `gen/tests/`.
- `aster/` the Python package: `signoff/` (DRC, Vmim check, LVS, extraction),
  `bench/` (output network, decks, coherent DFT, runs), `spec.py`, `gate.py`,
  and what they share: `build.py` (manifests, step reports), `spice.py`
  (the SPICE reader), `paths.py`.
- `spec/` the specification (every row of the hand-over brief), the brief's
  items not yet built, and the rows once met.
- `tests/` pytest tests; `tests/cases/` inputs written here,
  `tests/fixtures/` files taken from elsewhere, `tests/faults/` planted faults
  applied to copies.

## Packages

Python 3.11 venv (`.venv`): numpy, scipy, klayout, pytest
(requirements.txt). Python 3.12 venv (`.venv-kpex`): klayout-pex
(requirements-kpex.txt). Rust: gds21 and lef21 3.0.0-pre.2, serde, toml,
serde_json.
