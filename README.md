# aster-rail

A 2.2 GHz differential switched-capacitor PA and the capless LDO that feeds
its switch rail, as one hand-over IP on IHP SG13G2. This checkout holds the
flow and the PA core: the gated unit cell with its switch drivers, the
thermometer decoder and their standard cells, assembled into the 64-cell
PA of the brief laid out whole (`scpa_pa64`, 2 x 64 gated cells, the
default design) and into a differential slice of 4 gated cells a side
(`scpa_slice4`, the quick design the tests sign off whole), from typed
parameters through a Rust generator to the kit's DRC and LVS, parasitic
extraction, ngspice benches, the current-density check of the PA's supply
grid, and the specification gate with its unmet list. The use-case-1 rows
on the extracted PA at three corners are the next issue's; the
non-overlap generator and the LDO are not built.

## Two commands

On a fresh machine of the project's kind (Debian 13 with the process kit
in `$PDK_ROOT`, ngspice, KLayout, Rust and pyenv's Python 3.11 and 3.12),
each of these does all set-up it needs (Python venvs, the Rust build):

    make          # the main job: generate, sign off and gate the default design (pa64, the 64-cell PA)
    make test     # the tests: Rust tests, the whole sign-off of the quick design slice4 (its gate
                  # must pass), the layout sign-off of pa64 (DRC, LVS, extraction), Python tests and planted faults

`make` on pa64 takes about half an hour on 8 cores, most of it the
extracted benches (one extracted run at code 64 took 775 s); on 2 cores
its benches alone would take about 40 minutes, so `make test` signs off
the PA's layout (`make layout`: each of DRC, LVS and extraction must pass)
and runs the benches, the current-density check and the gate on the
quick design. `.ci/run` installs the Debian packages the flow calls and
runs `make test`'s targets (test-rust, test-quick, test-layout,
test-python) one by one. It prints the machine's
core count first and, at the end, a table of its parts (package check, Rust
tests, the quick design's sign-off, the PA's layout sign-off, Python tests)
with their seconds and the total; it fails
when a part fails or the total exceeds 60 minutes (3600 s, fixed in
`.ci/timing.sh`; tests/test_ci_timing.py sets the start back 3601 s and
3599 s).

## Flow

    params/pa64.toml             typed parameters (unit cell, drivers, decoder, array, grid,
    params/slice4.toml             extraction, bench)
      -> gen/ (Rust: aster-gen)  rule and layer tables, devices, cells built with the
                                 placement and routing helpers, one library of cells, views
      -> build/<design>/         <cell>.gds .lef .spice .cdl .json for every cell of the
                                 library (scpa_unit, the INV and NAND2 sizes, scpa_cell,
                                 scpa_dec, and the top scpa_pa64 or scpa_slice4); a GDS
                                 holds its sub-cells; a composed top also <top>.wiring.gds
      -> drc, lvs, pex           python -m aster drc|lvs|pex   (build/<design>/<step>/report.json)
      -> sim                     python -m aster sim           (ngspice benches, results.json)
      -> em                      python -m aster em            (current density of the supply grid)
      -> refcheck                python -m aster refcheck      (P_out, DE at n = N against an independent model)
      -> check                   python -m aster check         (the gate and its UNMET list)

`make generate|drc|lvs|pex|sim|em|refcheck|check` runs one step; `DESIGN=name` picks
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

## The 64-cell PA (params/pa64.toml, the default design)

`scpa_pa64` (`gen/src/cells/array.rs`), 954.22 x 236.13 um: 64 gated cells
(`scpa_cell`) a side in 4 rows of 16, both sides in every row (P half
left, N half right), the thermometer decoder `scpa_dec` (8 x 8, code bits
B0..B6) at the bottom, a routing channel below every row. Cell k (row
k / 16, column k % 16) of both sides takes EN_k.

- Feed gutters: every cell has a 3.0 um gutter at each of its ends
  (4.3 um between the two middle cells of a half, which also carries the
  phase trunks). In each gutter, at each of the row's three Metal1 rails,
  a via stack from Metal1 to TopMetal2 (16 Via1..Via4, 4 TopVia1, 1
  TopVia2); VDRV's stack stands above the phase lines on a Metal1 riser.
  So every cell's rails (1 um VDD, 2 um VSS, 1 um VDRV, all Metal1, drawn
  in the cells of part 1a) carry at most half the cell's current. The
  gutter's width comes from the cell: the stack keeps the cells' Metal2..
  Metal4 and phase lines by Mn.e, the bottom plates (Metal5) by Mn.e and
  the top plates (TopMetal1) by TM1.b.
- Grid: a TopMetal2 bus a rail a row over its stacks (VDD and VSS 5 um,
  VDRV 2.4 um), each from the rail's TopMetal1 spine at the left end of the
  rows to its spine at the right end (20 um, TopVia2 arrays at both ends),
  the spines joined by TopMetal2 straps (20 um) along the bottom edge,
  which are the pins VDD, VSS and VDRV. The decoder's rails land on the
  VDRV and VSS spines (Metal1 to TopMetal1).
- Phases: the PHP and PHNB lines of a side (Metal4, across the cells) are
  joined across the gutters of their half row and fed in the middle of it
  by a Metal5 trunk a phase, which runs from the bottom edge (the pins
  PHP_P, PHNB_P, PHP_N, PHNB_N) through the middle gutter of the side up to
  the last row, with a Via4 onto its line in every row.
- EN: channel 0 (`route::channel`, Metal4 tracks, Metal3 verticals) takes
  the 64 EN pins of the decoder; those of row 0 go to its cells, the 48
  others to Metal3 lines in the EN gutter between the halves, which rise
  to the channel of their row (passing the channels below straight
  through). A line keeps a wire, a space and a via landing from every
  decoder pin of another net (the router separates verticals that face
  each other by one track, which was too little: Metal3 and Via3 spacing
  errors at the first try).
- Outputs: the top plates of a side are joined in each row by two
  TopMetal1 bridges across every gutter (above and below the VDD stack's
  landing), the rows by 12 um TopMetal1 bars at 4 columns a side, which
  rise above the last row to the side's 20 um TopMetal1 output strap on
  the top edge (the pins TOP_P and TOP_N).
- Probes: the switch gates of cell 0 ("first", GP_PFIRST, GN_PFIRST ...,
  enabled at every code above 0), of the cell next to the phase trunk in
  row 0 ("near", cell 7) and of the last cell of the last row ("far",
  cell 63) of each side, on the cells' Metal3 pins. `bench_roles` gives
  each probe its cell's place in the thermometer order; at a code that
  leaves the cell idle the bench checks its gates static (pMOS off, nMOS
  on) and leaves it out of the gaps.
- Tests (`gen/tests/array.rs`): ports and probes, EN and position of every
  cell; the flattened metal joins no two nets and each port is one piece
  (the check catches a planted TopMetal2 bar across two buses and a
  removed Via4 of a trunk; the first layout had the VSS spine's foot
  above the decoder's VSS rail: VSS was two pieces of metal that kit LVS,
  joining them through the substrate, did not report); the current paths;
  the [array] rows and [grid] width checks.

The current paths of the grid and the outputs are in the top manifest
(`current_paths`: every strap and via array with the cells whose current
it carries, conservatively: a gutter stack one cell, a bus the 16 cells of
its half row, a spine and a strap 64 cells); `python -m aster em` holds
them against "SG13G2 Process Specification", section 2.15, with the
bench's currents (section "Sign-off", "Current density").

Extraction of the array is composed (`[extraction] mode = "composed"`,
section "Sign-off"): the cells' own flat extractions and the extraction of
the array's wiring.

The bench network's r_x (params/pa64.toml [bench]) is 3 ohm, from a sweep
on the schematic of a 64-cell-a-side slice (the same cells and network,
typical corner, code 64; a scratch params file and script of the bench
helper, not committed, calling the bench's own plan and simulate):

| r_x (ohm) | match Q | P_out (dBm) | P_s (mW) | DE (%) | P_drv (mW) | i_sw avg / peak (mA) | least gap (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 1.5 | 3.96 | 19.44 | 213.9 | 41.13 | 149.9 | 213.9 / 384.3 | 34.51 |
| 2.26 | 3.17 | 19.86 | 218.9 | 44.28 | 148.8 | 218.9 / 373.2 | 34.99 |
| 2.6 | 2.94 | 19.96 | 222.2 | 44.63 | 148.3 | 222.2 / 373.8 | 35.13 |
| 3 | 2.71 | 20.05 | 226.9 | 44.56 | 147.8 | 226.9 / 377.8 | 35.23 |
| 3.5 | 2.48 | 20.11 | 233.2 | 44.01 | 147.2 | 233.2 / 384.0 | 35.30 |
| 4.5 | 2.13 | 20.16 | 246.0 | 42.13 | 146.2 | 246.0 / 397.3 | 35.35 |
| 6 | 1.78 | 20.09 | 263.4 | 38.71 | 144.9 | 263.4 / 418.9 | 35.28 |
| 10 | 1.22 | 19.58 | 295.8 | 30.66 | 142.6 | 295.8 / 462.8 | 34.90 |

3 ohm keeps DE at the top of the curve with a lower match Q and a smaller
Cm than 2.26..2.6 ohm (|X| of the array is 2.26 ohm). Settling: 12 instead
of 6 skipped periods moved P_out by less than 0.002 dB and DE by less
than 0.03 points (2.6 and 3 ohm). The driver rail draws about 148 mW
beside P_s (not in DE). The switch rail's peak current was 0.38 A, not
the 0.9 A the issue's starting facts gave for ideal drive.

Sign-off and smoke bench, `make` (DESIGN=pa64 by default) on the 8-core
machine under `taskset -c 2-7` (6 cores; CI ran beside it on the other
two), started at commit 4b0c63c; the sim step recorded commit 89492f0
(the commits between change the README and add a test case only); 1590 s
in all. The gate's step times:

| step | verdict | wall time |
| --- | --- | --- |
| drc (kit deck with extra rules and antenna, no density; Vmim check) | 0 errors in 12 cells (scpa_pa64: 893 rules, 46 s) | 128 s |
| lvs (deep mode, against the CDL and the ngspice netlist) | match, match for every cell (scpa_pa64: 25 device pairs, 595 net pairs, 146 pin pairs) | 59 s |
| pex (cells flat, the top composed) | passed: 4575 nMOS and 5471 pMOS fingers, 128 cap_cmim, as in both netlists; the decoder 311 s, the top's wiring 41 s, the composed netlist's ngspice load test 186 s | 501 s |
| sim (typical corner, codes 0, 1, 32, 63, 64, schematic and extracted) | 10 runs ended | 898 s (one extracted run 553..725 s) |
| em (current density, section 2.15) | 0 of 43 elements over their limit | 0 s |
| refcheck (P_out, DE at n = 64 against the independent model) | passed | (in the gate) |

Smoke figures (gate print; P_drv is the driver rail, not in DE; gaps at
the switch gates, least over both sides and edges, per probe; "-": the
code leaves that probe's cell idle, its gates were checked static):

| netlist | code | P_out (dBm) | P_s (mW) | DE (%) | P_drv (mW) | gap first / near / far (ps) | input gap (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| schematic | 0 | -116.5 | 0.0003 | 0.00 | 0.023 | n/a | 45.45 |
| schematic | 1 | -14.93 | 2.748 | 1.17 | 2.416 | 37.46 / - / - | 45.45 |
| schematic | 32 | 14.69 | 99.17 | 29.66 | 75.27 | 37.43 / 37.43 / - | 45.45 |
| schematic | 63 | 19.95 | 222.7 | 44.34 | 145.6 | 35.47 / 35.47 / - | 45.45 |
| schematic | 64 | 20.05 | 226.9 | 44.56 | 147.8 | 35.23 / 35.23 / 35.23 | 45.45 |
| extracted | 0 | -43.44 | 0.0008 | 5.79 | 0.027 | n/a | 45.45 |
| extracted | 1 | -15.20 | 2.965 | 1.02 | 3.136 | 39.47 / - / - | 45.45 |
| extracted | 32 | 14.51 | 99.41 | 28.40 | 98.17 | 39.28 / 39.37 / - | 45.45 |
| extracted | 63 | 19.61 | 217.5 | 42.03 | 190.1 | 37.84 / 37.94 / - | 45.45 |
| extracted | 64 | 19.71 | 221.6 | 42.22 | 193.1 | 37.73 / 37.83 / 34.98 | 45.45 |

At code 64 (extracted) the switch rail drew 221.6 mA on average (peak
386 mA), the driver rail 160.9 mA (peak 294 mA), each output port 243 mA
RMS. Against the independent calculation (refcheck) at code 64: P_out
ratio 0.959 (schematic) and 0.887 (extracted), DE ratio 0.977 and 0.925,
in the band 0.63..1.22. The current-density check's closest elements:
the cells' own Metal1 VDD rail, fed at both ends, 0.89 mA of its 1 mA
(0.886), the cells' VSS rail 0.747, VDRV rail 0.653, the VSS spine
(TopMetal1, 20 um) 191 mA of 300 mA (0.637), a VSS bus (TopMetal2, 5 um)
48 mA of 80 mA (0.598); the output bridges 0.51 (RMS). These are typical
figures; the slow and fast corners are the next issue's.

The far cell's gap at code 64 (extracted) is 2.8 ps below the near
cell's: along a row the phase line is fed from the middle gutter, and
the far cell is the last one of the last row, at the end of the trunk
and of its row's line.

## The quick design (params/slice4.toml)

- `scpa_unit`, 20.01 x 20.01 um: one sg13_lv_pmos (16 fingers x 5 um,
  L 0.13 um) and one sg13_lv_nmos (8 x 4 um) inverter whose drains drive the
  Metal5 bottom plate of a cap_cmim (MIM 18.205 um square: 500 fF by the kit
  model's area and perimeter terms, which the generator reads from the kit),
  21 x 21 Vmim to the TopMetal1 top plate. Substrate and NWell taps.
  Ports GP GN TOP VDD VSS; the bottom plate is internal.
- `scpa_cell`: the gated unit cell, `scpa_unit` on a row of six standard
  cells that drive its switch gates from the driver rail VDRV (section
  "Switch drivers and the gated cell").
- `scpa_dec`: the thermometer decoder trimmed to 4 cells a side (2 x 2,
  code bits B0..B2; section "Standard cells and the decoder").
- `scpa_slice4`, 174.88 x 39.00 um (`gen/src/cells/slice.rs`): 4 gated
  cells a side in one row (P0..P3, then N0..N3) over a routing channel and
  the decoder. EN_k goes from the decoder to cell k of both sides (Metal4
  tracks, Metal3 verticals, `route::channel`); the top plates of a side are
  joined on TopMetal1 (TOP_P, TOP_N), the phase lines of a side on Metal4
  (PHP_P, PHNB_P, PHP_N, PHNB_N); the cells' Metal1 rails VDD (switch
  rail), VDRV (driver rail) and VSS abut and run across the row; a left
  margin carries a Metal1 strap from the decoder's supply rail up to VDRV
  and a Metal2 strap joining the two VSS rails. Ports `TOP_P TOP_N VDD VDRV
  VSS PHP_P PHNB_P PHP_N PHNB_N B0 B1 B2 GP_P0 GN_P0 GP_N0 GN_N0`; the last
  four are the switch gates of cell 0 of each side, brought out for the
  bench to probe. The top manifest's `bench_roles` names the part each
  port plays.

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
  NAND2(RSEL[r], COL[c])); in the last column, whose COL is constant 0,
  EN_k = INV(RALLB[r]), so that no gate input is tied to a supply (the
  earlier NAND2 with an input on VSS failed the kit's antenna rule Ant.e
  once VSS carried the 64-cell array's grid). Ports
  `B0 B1 B2 EN0 EN1 EN2 EN3 VDD VSS`; EN_k is high exactly when k < n (n
  the binary code, saturating at 4). Its 16 gates (10 INV, 6 NAND2, all of
  the [decoder] gate size; 18 with a tie region at the right end before the
  inverters) stand in one row, abutted in netlist order. `route::channel`
  wires them over the cells:
  Metal3 verticals from the Metal2 pins to one Metal4 track a net (6
  tracks). B and EN pins are Metal3 squares (0.29 um) at the block's top
  edge: each B above the first gate input it drives, each EN above the
  output of the NAND2 driving it, EN0 to EN3 left to right. VDD and VSS
  are the Metal1 rails across the block (VDD is the driver rail: the slice
  ties it to VDRV). 35.77 x 8.39 um (43.49 x 8.39 um before the
  inverters); the 8 x 8 decoder of pa64 482.07 x 16.46 um.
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
- Sign-off of the decoder as it was before the inverters, at commit a7ee18f (`make -o .venv/.stamp -o .venv-kpex/.stamp
  generate`, then `python -m aster drc|lvs|pex --design slice4`; the pex
  step ran at df701b2, which let the decoder stand unplaced beside the
  top cell before the slice placed it, on the same generated views; the
  top-cell rule is strict again: a cell that nothing places is an error):

  | cell | size (um) | kit DRC | LVS (CDL, ngspice) | extraction |
  | --- | --- | --- | --- | --- |
  | scpa_inv_n720x1_p1000x1_l130 | 1.82 x 8.39 | 0 | match, match | passed (1 + 1 fingers) |
  | scpa_nand2_n720x1_p1000x1_l130 | 2.84 x 8.39 | 0 | match, match | passed (2 + 2) |
  | scpa_dec | 43.49 x 8.39 | 0 | match, match (3 circuits, 18 sub-circuits) | passed (28 + 28) |

  Before that, 6 further sizes of INV and NAND2 (fingers of 300 nm to
  3 um, 1 to 5 fingers) were generated by a scratch program and ran kit
  DRC 0 and LVS match against both netlists.

## Switch drivers and the gated cell

- `gen/src/cells/gcell.rs`: `scpa_cell` ([design] cell_name), ports
  `EN PHP PHNB GP GN TOP VDD VDRV VSS`. One `scpa_unit` (R0) on a row of
  six standard cells mirrored (MX): the row's VDD rail is the cell's VDRV
  rail (bottom edge), its VSS rail meets the unit's. Two paths from VDRV:
  p: NAND2(A = PHP, B = EN) -> INV -> INV -> GP; n: NAND2(A = PHNB, B = EN)
  -> INV -> INV -> GN. EN = 0 holds GP = GN = VDRV (pMOS off, nMOS on,
  bottom plate grounded); EN = 1 gives GP = NOT PHP, GN = NOT PHNB. The
  phase drives the NAND2 input whose nMOS is next to the output; the
  static EN the one next to VSS. Both dead times are formed by edges of
  one direction at both gates (pMOS off / nMOS on: both gates rising; nMOS
  off / pMOS on: both falling), so equal path delays keep them. Routing
  over the row with `route::strap` and `route::via`: a Via2 on each
  Metal2 pin, Metal3 verticals, Metal4 tracks (PHP, PHNB and EN below the
  pin band; the local nets and the outputs above it); GN goes up on Metal3
  into the unit's GN pin, GP on Metal4 over the unit to its GP pin. Ports:
  EN, GP, GN are Metal3 pins on the bottom edge; PHP and PHNB Metal4 lines
  across the cell, 0.105 um short of each side (a parent joins the cells of
  one side with a span; two sides keep Mn.b end to end); VDD, VDRV, VSS
  Metal1 rails across the full width, so cells abut in a row. Size 21.55 x
  28.40 um (the driver row, 21.55 um, is wider than the unit, whose rails
  the cell carries on to its edge).
- Why the 1.2 V input rail: the chosen sizes on the schematic sizing deck
  (one cell, its share of the slice's output network at full code; a
  scratch deck, not committed), drivers on VDRV = vin_v against VDRV =
  1.0 V (the switch rail):

  | corner | VDRV | P_out (mW) | P_s (mW) | DE | P_drv (mW) | GP / GN peak (V) |
  | --- | --- | --- | --- | --- | --- | --- |
  | typical | 1.2 | 0.625 | 1.318 | 47.4 % | 1.193 | 1.269 / 1.249 |
  | typical | 1.0 | 0.507 | 1.287 | 39.4 % | 0.823 | 1.059 / 1.016 |
  | slow | 1.08 | 0.481 | 1.289 | 37.3 % | 0.900 | 1.135 / 1.091 |
  | slow | 1.0 | 0.385 | 1.141 | 33.7 % | 0.744 | 1.067 / 0.985 |
  | fast | 1.32 | 0.646 | 1.207 | 53.5 % | 1.489 | 1.425 / 1.380 |
  | fast | 1.0 | 0.540 | 1.209 | 44.7 % | 0.888 | 1.066 / 1.043 |

  With these sizes the chain does reach its own rail from 1.0 V (the
  issue's starting fact said it did not; that chain was not this one);
  the 1.2 V rail is kept for the switches' stronger on-drive (P_out +23 %,
  DE +8 points at typical), paid in driver power (+0.37 mW a cell), which
  DE does not count and the benches print beside it.
- Sizes (params/slice4.toml [drivers]; finger W x fingers, L 0.13 um;
  every nMOS of a gate the n size, every pMOS the p size):

  | stage | nMOS | pMOS |
  | --- | --- | --- |
  | p_nand | 1.36 um x 3 | 2.04 um x 2 |
  | p_inv1 | 1.73 um x 3 | 2.59 um x 4 |
  | p_inv2 | 1.95 um x 6 | 2.58 um x 7 |
  | n_nand | 1.21 um x 2 | 2.42 um x 1 |
  | n_inv1 | 1.54 um x 2 | 2.06 um x 3 |
  | n_inv2 | 1.68 um x 4 | 2.75 um x 4 |

  Chosen by a Nelder-Mead search (scratch scripts, not committed) over the
  last stages' n and p widths of both paths and the fan-out of the stages
  before them, each point run at tt, ss and ff (the specification's vin_v
  and temperatures) on two decks: the schematic, and a layout-like deck (a
  device a finger with the extraction's diffusion geometry, the extracted
  wiring capacitance of scpa_cell); least layout-like driver power at
  typical with both dead times within 7.5 ps of the 45.5 ps input gap and
  both gates within 4 % of both rails on both decks at every corner. Tried
  and not kept: a fan-out of about 3.5 (last stages 8/12 um and 3/7 um):
  at slow GN peaked at 0.59 V of 1.08 V (the chain's delay, about 170 ps at
  typical, ate the 182 ps phase); the optimum of the schematic deck alone
  (commit 2c49b21: 1.12 mW a cell at typical, dead times within 5.3 ps on
  the schematic), whose extracted netlist at slow left GN at 0.87 V and a
  79 ps dead time.
- Figures: `python -m aster.bench.drivers --design slice4 --kind
  schematic|extracted` at commit a7e041c (one gated cell, EN low for 2
  periods then high, ideal phase lines with 10 ps edges, the cell's share
  of the output network; dead times between 50 % crossings of VDRV, the
  least over 2 periods after 4; P_drv the mean VDRV power, P_ph what the
  phase lines' charge would cost on VDRV, P_s the switch-rail power):

  | netlist | corner | dead times (ps): P off->N on, N off->P on | GP, GN (V) | P_drv + P_ph (mW) | P_s (mW) |
  | --- | --- | --- | --- | --- | --- |
  | schematic | typical | 39.2, 38.0 | -0.03..1.27, -0.06..1.25 | 1.193 + 0.075 | 1.318 |
  | schematic | slow | 39.0, 38.0 | -0.01..1.14, -0.05..1.09 | 0.900 + 0.057 | 1.289 |
  | schematic | fast | 41.4, 38.3 | -0.04..1.42, -0.08..1.38 | 1.489 + 0.097 | 1.207 |
  | extracted | typical | 39.6, 40.9 | -0.02..1.25, -0.04..1.23 | 1.552 + 0.132 | 1.412 |
  | extracted | slow | 48.3, 56.3 | 0.01..1.13, -0.04..1.03 | 1.104 + 0.103 | 1.149 |
  | extracted | fast | 42.0, 39.8 | -0.04..1.40, -0.05..1.38 | 1.954 + 0.167 | 1.301 |

  Input dead times 45.5 ps; EN low held both gates at VDRV (1.198 V at
  typical) in every run. For 128 cells the drivers take about 162 mW
  (schematic) to 216 mW (extracted) at typical, far above P_out. The
  extracted netlist has one device a finger with the kit's default
  pre_layout = 1; on the schematic, pre_layout = 0 lowered P_drv from
  1.060 to 0.706 mW (first sizing, typical), so how the benches set it for
  extracted netlists moves these figures.
- Sign-off at commit a7e041c (`make -o .venv/.stamp -o .venv-kpex/.stamp
  generate`, then `python -m aster drc|lvs|pex --design slice4`): scpa_cell
  kit DRC 0 (Vmim check 0), LVS match against the CDL and the ngspice
  netlist (19 device pairs, 47 nets, 40 pins), extraction passed (33 nMOS
  and 40 pMOS fingers, 1 cap_cmim, 119 parasitic capacitors); its six
  standard cells the same (DRC 0, both LVS match, extraction passed).
- Tests: `gen/tests/gcell.rs` (ports, edges and order; each path NAND2 ->
  INV -> INV reaching the unit's GP/GN, instance by instance, with the
  parameters' sizes; device and finger counts; the routing's Metal2-4
  spacing against the flattened standard cells and its landing on the
  pins; abutment; an oversized finger fails naming the stage), 0.01 s;
  `tests/test_bench_drivers.py` (pure checks, then three ngspice runs at
  typical: the schematic, a copy with the two NAND2s' phase lines swapped,
  which must fail the check, and the extracted netlist of the extraction
  step, which must be there and fresh), about 10 s.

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
  compared (on the slice 286 nMOS, 342 pMOS, 8 cap_cmim; on the unit cell
  8, 16, 1), with their sizes and total W, exactly (fractions of the SPICE
  numbers' decimal text, no rounding), and the nets touching devices are
  counted. One extraction (the tool's nominal stack) is used at every
  device corner: no RC corners are extracted.
- Extraction by composition (`[extraction] mode = "composed"` in the
  parameters; "flat", the default, when the table is absent). A flat
  2.5D extraction of the flattened scpa_pa64 (klayout-pex, the same
  options) had not ended when a 25-minute limit stopped it (`timeout
  1500 kpex ...`, 2 threads beside other jobs on the 8-core machine, on
  the array as generated before its 20 um spines and the decoder's
  last-column inverter),
  so such a top is composed: the generator writes the top manifest's
  `"extraction": "composed"` and `<top>.wiring.gds`, the top's own shapes
  (no instances) with a label of its net on every metal shape that carries
  one (datatype 25, the net labels of the kit's LVS deck and of
  klayout-pex, Metal1 to TopMetal2); the step extracts that wiring with
  klayout-pex (same options, a stub schematic), takes each placed cell's
  own flat extraction, and writes `<top>_composed_pex_netlist.spice`: an
  X line per instance of the top's ngspice netlist, of the cell's
  extracted `.subckt`, connected by port name; the wiring's capacitors on
  the top's nets (a net in pieces joined only through the cells, NET$k,
  is NET; the wiring's substrate node, `sub!`, is the net of the nMOS
  bulks); each placed cell's extracted `.subckt` once. An unlabelled
  wiring net, a wiring net that the top netlist lacks, a placed cell
  without an extracted netlist are errors. The composed netlist is judged
  like any cell's (fingers, sizes, total W, floating nodes, net count,
  ngspice load test). Lost against a flat extraction: the coupling of the
  top's wiring to the cells' inner shapes and between cells (each is
  extracted alone), and where a top shape lies on a cell's shape of the
  same net both extractions count that area (neither shields the other).
  Measured on slice4 (`python -m aster pex` on slice4 and on a scratch
  copy with the composed mode, the same code; sums over the flattened
  netlists by a scratch script): total
  parasitic capacitance on TOP_P 17.9 fF flat, 33.9 fF composed; on the
  phase lines 19 to 21 fF flat, 32 to 34 fF composed (their coupling
  PHP_P-PHNB_P 10.1 fF, 20.0 fF: the top's spans run on the cells' own
  phase lines); VSS 198 fF, 304 fF; the probed switch gates within 1 %.
  At the bench (typical, code 4, `aster.bench.run`'s plan and runs,
  scratch script): flat 6.274 dBm, P_s 11.264 mW, DE 37.64 %, P_drv
  12.417 mW, gaps 42.71 / 39.76 ps; composed 6.282 dBm, 11.260 mW,
  37.73 %, 12.415 mW, 42.67 / 39.66 ps (slow and fast, code 4: within
  0.01 dB, 0.12 points of DE and 0.6 ps as well). On a scratch 2 x 64
  slice (cells_per_side 64, 8 x 8 decoder, composed) the whole step took
  603 s (`time python -m aster pex`, 2 heavy slots, beside another
  extraction for its first 6 minutes): scpa_dec 389 s, scpa_cell 23 s,
  scpa_unit 11 s, each standard cell 6 to 8 s, the top's wiring 27 s, the
  composition 0.1 s, the load test of the composed netlist (128 cells,
  4575 + 5471 fingers, 23422 capacitors) 175 s; it passed. On the array
  (a scratch copy of params/pa64.toml with the composed mode, at the merge
  of main into this branch) the step took 524 s and passed: scpa_dec
  361 s, scpa_cell 20 s, the top's wiring 48 s (its TOP_P/TOP_N bridges
  come out as pieces TOP_N$1 ... joined through the cells; 199 of its 4410
  capacitors joined two pieces of one net and were left out), the load
  test 158 s (limit 300 s).
- The extracted netlist does not set the MOS models' `pre_layout`, so its
  default of 1 stands in the extracted runs. klayout-pex extracts the
  wiring above the devices but not, as far as its netlist shows, the gate
  to contact fringe inside them that `pre_layout=1` models; the part the
  two share (poly to Metal1) is counted twice. Measured once (extracted,
  typical, code 4, by editing a copy of the netlist): `pre_layout=0` gives
  5.94 dBm, 11.06 mW, 35.5 %; the flow's `pre_layout=1` gives 6.00 dBm,
  11.53 mW, 34.5 %.

- Current density (`aster/signoff/em.py`, `python -m aster em`): every
  supply and output strap and via array the top manifest lists under
  "current_paths" (written by the generator for a design with a supply
  grid) is held against "SG13G2 Process Specification", Rev. 1.2,
  section 2.15 (Maximum Current Densities): Metal1 0.36 mA for widths of
  0.16 to 0.36 um and 1 mA/um above, Metal2..Metal5 0.6 mA for 0.2 to
  0.3 um and 2 mA/um above, TopMetal1 15 and TopMetal2 16 mA/um, 0.3 mA a
  contact, 0.4 mA a Via1..Via4, 1.4 mA a TopVia1, 10 mA a TopVia2. An
  element's current is its number of cells times the per-cell current
  of its net from the bench (results.json), at most the whole net's: per
  cell is over the cells the run's code n enables (2 n on the rails, n on
  an output), so every cell an element serves is taken as enabled; the
  greatest over every run is judged.
  The table's limits are for 11 years at 105 C from electromigration
  measurements; supply nets are judged on the average current, the output
  nets (AC) on the RMS; the peak is computed and printed but not judged
  (the table gives no peak limit). A width below the table or in a gap of
  it, an unknown layer, a via count below 1, a number that is not finite,
  a missing key or bench current is an error, never a pass. The slice has
  no supply grid (its rails are its ports): its report says "not
  applicable" and the gate prints why.

## The bench (slice and PA)

The bench finds every port of the DUT by its role, read from the top
cell's manifest key `bench_roles` (outputs, switch rail, driver rail,
ground, the phase lines of each side, the code bits, and the probes: a
list of named probes a side, each the switch gates GP, GN of one cell
and that cell's place in the thermometer order; the slice has one,
"cell0", the 64-cell PA "first", "near" and "far"); the port
order comes from the netlist's own `.subckt` header. A missing or
garbled `bench_roles` (a side without probes, a probe name twice, a
probe without its gp, ...), or a port of it that the netlist lacks,
fails the step.

The output network of "RF Switched-Capacitor Power Amplifier Modeling",
Section II.A, eqs. (3)-(6), per side: L1 from the top plate to ground
resonating N*C at 2.2 GHz, L2 in series to u, Cm from u to ground, R_L =
50 ohm between u+ and u-, series R on L1 and L2 for Q = 15. The bench script
computes L1, L2, Cm and the series R from N, C, fc, r_x, R_L and Q. r_x is
20 ohm: the N = 4 array reactance (36 ohm) is more than this match can
present (r_x < R_L/2), see params/slice4.toml.

Sources, all ideal: the switch rail VDD at 1.0 V (until the LDO exists),
the driver rail VDRV at the corner's input rail (1.2 / 1.08 / 1.32 V at
typical / slow / fast), each its own source; the phase lines PHP and PHNB
of each side as pulses between 0 and VDRV at D = 0.8 (10 ps edges, gaps
of (1-D)T/2, side N half a period later); the code bits static at 0 or
VDRV, the code in binary. Transient: 6 periods skipped, 2 taken, 2 ps
step. Per run: P_out from a coherent DFT of u+ - u- over the taken
periods, P_s the mean switch-rail power (DE = P_out/P_s), P_drv the mean
driver-rail power (printed beside, not in DE), the two dead times at the
switch gates of every probe (nMOS off to pMOS on, pMOS off to nMOS on, at
50 % of VDRV, least over the window: `probe_gaps`; the run's gaps are the
least over every probe and both sides, and the printed table names the
probe it was least at; none at code 0, where every probe must stay high)
and the same gap on the phase lines. Currents over the same window: the
mean and greatest magnitude of the current drawn from each rail
(`i_sw_avg_a`, `i_sw_peak_a`, `i_drv_avg_a`, `i_drv_peak_a`; i_sw_avg_a
times the switch rail is P_s) and the RMS and greatest magnitude of the
current into each output port (`i_top_rms_a`, `i_top_peak_a`, per side,
through a 0 V source between the port and its network). Codes 0..4 run on the schematic and the extracted netlist at the
three corners of the specification (30 runs, one ngspice thread each, in
parallel).

The tests run the bench on a hand-written gated slice with the contract's
ports (tests/cases/bench/slice_gated.spice and its manifest), not on the
generator's slice: 7 ngspice runs. Cross-checks: the DFT against
ngspice's own `fourier`; P_s and P_drv against ngspice's running integral
of each source's -v*i read at the window's ends (rel 1e-4) and its `meas
tran avg` (1 %); each gap against ngspice's `meas ... TRIG ... TARG` on
the same run; P_out at codes 2 and 4 against a hand analysis of the
lossless SCPA (ratio held between 0.5 and 1); the short bench against a
long one (skip 20, take 4); the network against a complex-impedance
calculation; each current against ngspice's `meas tran avg|max|min|rms`
of the same vector (1 %), the power into the network from the port
currents between P_out and P_s, and the current figures against
hand-computed values on a synthetic wave set.

Figures of the slice of gated cells (not rows of the specification: the
rows need the 64-cell PA), from `make check` at commit 36fbf90 (branch
`int`, merged into main): DRC 0 on every cell, LVS match of every cell
against its CDL and its ngspice netlist, extraction of every cell (the
slice: 292 nMOS and 348 pMOS fingers, 8 cap_cmim, 1291 parasitic
capacitors; 170 s), 30 bench runs. P_s is the switch rail (DE = P_out /
P_s), P_drv the driver rail; gap the least dead time at the switch gates
of cell 0 over codes 1..4 (input 45.5 ps):

| netlist | corner | code 1 dBm / DE | code 2 | code 3 | code 4 dBm / P_s mW / DE / P_drv mW | gap ps |
|---|---|---|---|---|---|---|
| schematic | typical | -5.29 / 10.9 % | 0.61 / 21.5 % | 3.93 / 31.3 % | 6.16 / 10.46 / 39.5 % / 9.54 | 37.7 |
| schematic | slow | -5.80 / 9.6 % | 0.07 / 19.0 % | 3.38 / 27.7 % | 5.60 / 10.33 / 35.1 % / 7.20 | 37.7 |
| schematic | fast | -5.76 / 10.6 % | 0.14 / 21.2 % | 3.51 / 31.0 % | 5.78 / 9.67 / 39.1 % / 11.90 | 37.7 |
| extracted | typical | -5.20 / 10.2 % | 0.72 / 20.2 % | 4.04 / 29.6 % | 6.27 / 11.26 / 37.6 % / 12.42 | 39.8 |
| extracted | slow | -7.14 / 8.0 % | -1.21 / 16.0 % | 2.21 / 23.8 % | 4.57 / 9.27 / 30.9 % / 8.85 | 45.8 |
| extracted | fast | -5.65 / 9.9 % | 0.27 / 19.8 % | 3.63 / 29.3 % | 5.90 / 10.40 / 37.4 % / 15.63 | 39.6 |

At code 0 every cell is idle (both gates held at VDRV): P_out below -78
dBm and P_drv 1.4 to 1.8 uW. The other dead time (nMOS off to pMOS on)
is the larger one at the extracted slow corner, 56 to 58 ps: the pMOS
path is slower there and the pMOS on-time shrinks, which is most of why
that corner loses 1.7 dBm and 7 points of DE against typical.

Against the spine's figures below (code 4, typical, schematic: 5.94 dBm,
36.4 %), the gated slice gives 6.16 dBm and 39.5 %. Two things changed at
the switches and were measured: the gates now swing to the driver rail,
1.2 V at typical (1.08 V slow, 1.32 V fast), not the 1.0 V switch rail,
so both switches are driven harder and lose less (on one gated cell the
1.2 V rail against a 1.0 V one gave DE 47.4 % against 39.4 %, section
"Switch drivers and the gated cell"); and the gates move with the
drivers' edges instead of ideal 10 ps ramps, so
the dead time at the gates is 38 to 46 ps, not 45.5 ps. DE counts the
switch rail alone, as the specification's DE row does; the drivers take
about as much again (9.5 mW at typical, code 4), so P_out / (P_s +
P_drv) is 20.6 % there. The extracted netlist adds the wiring and
junction capacitance at the bottom plates (P_s +8 %) and at the drivers
(P_drv +30 %). The extracted netlist keeps the models' default
pre_layout = 1 (section "Sign-off, as run by make").

Figures of the spine's slice (ungated cells, gates driven by ideal
sources at the switch rail; not rows of the specification), from `make
test` at commit 2f6e723, kept to compare the gated slice with:

| netlist | corner | code 1 dBm / DE | code 2 | code 3 | code 4 dBm / P_s mW / DE |
|---|---|---|---|---|---|
| schematic | typical | -5.58 / 10.2 % | 0.34 / 20.1 % | 3.69 / 29.1 % | 5.94 / 10.79 / 36.4 % |
| schematic | slow | -5.74 / 9.4 % | 0.16 / 18.6 % | 3.49 / 26.9 % | 5.72 / 10.95 / 34.0 % |
| schematic | fast | -6.01 / 10.0 % | -0.07 / 19.9 % | 3.32 / 29.1 % | 5.63 / 9.92 / 36.9 % |
| extracted | typical | -5.53 / 9.6 % | 0.40 / 18.9 % | 3.75 / 27.5 % | 6.00 / 11.53 / 34.5 % |
| extracted | slow | -5.75 / 8.8 % | 0.15 / 17.5 % | 3.50 / 25.6 % | 5.74 / 11.55 / 32.5 % |
| extracted | fast | -5.94 / 9.4 % | 0.01 / 18.7 % | 3.41 / 27.4 % | 5.74 / 10.73 / 34.9 % |

## Reference check at full code

`python -m aster refcheck --design D` (`aster/bench/reference.py`; `make
check` runs it after the benches) computes P_out and DE at n = N from the
model of "RF Switched-Capacitor Power Amplifier Modeling", Section II,
with every cell switching (the V_g nodes removed, Section II.C): per side
the bottom plates on one node with the switch pair's drain capacitance,
the array N*C, the bench's L1/R1, R2/L2, Cm and R_L (both from params via
`aster.bench.network`), the phases of Section II.B with the bench's D;
the periodic steady state and the fundamental and supply integrals are
exact (matrix exponentials, no time grid). Switch values come from one
small ngspice run a corner on the kit models (one sg13_lv_pmos and one
sg13_lv_nmos of the unit's size, gates at 0 / vin_v): the small-Vds
resistances, the DC curves, the off-state drain capacitance and the
unit's cap_cmim at the corner. The switches enter at their large-signal
resistance (the resistance that dissipates what the DC curve dissipates
for the model's own array current, a fixed point): at small Vds (32 /
20 ohm a cell at typical) the 64-cell slice at r_x = 20 ohm gave
bench / reference 0.49 on P_out, because the pMOS saturates near 9 mA a
cell. The approximations and their directions are in the module's
docstring; the largest is the ideal phases (the bench's gates have the
drivers' edges, worst at slow).

The step fails when bench / reference of P_out or DE at n = N is outside
0.63..1.22 for any netlist kind and corner of the results, or a kind and
corner lacks n = N; the gate prints the comparison (on the results it
judges, against the report's reference) and fails when the report is
missing, failed or older than its products, or a ratio is out of band,
for every design whose [bench] codes hold N. 1.22 / 0.63 = 1.94 < 2, so
a factor 2 on either figure leaves the band.

Measured (branch ref, `make -o .venv/.stamp -o .venv-kpex/.stamp generate`,
`python -m aster pex --design slice4`, `python -m aster sim --design
slice4`; the 64-cell slice: a scratch copy of params/slice4.toml with
cells_per_side = 64, [decoder] 8 x 8, top scpa_slice64, [bench] codes =
[64], `python -m aster.bench.run --design ... --schematic-only`, not
committed; then `python -m aster refcheck --design ...`), bench /
reference:

| design | netlist | typical P_out / DE | slow | fast |
|---|---|---|---|---|
| slice4 (r_x 20 ohm) | schematic | 1.042 / 0.999 | 1.057 / 1.028 | 1.023 / 0.967 |
| slice4 (r_x 20 ohm) | extracted | 1.069 / 0.951 | 0.834 / 0.903 | 1.053 / 0.925 |
| 64 cells, r_x 20 ohm | schematic | 0.884 / 0.946 | 0.721 / 0.858 | 0.949 / 0.976 |
| 64 cells, r_x 3 ohm | schematic | 0.959 / 0.977 | 0.766 / 0.877 | 1.082 / 1.044 |

params/pa64.toml (the array, r_x 3 ohm), schematic, code 64, every
corner (`aster.bench.run.plan(..., codes=[64])` and `run_benches` from a
scratch script, then `python -m aster refcheck --design pa64`, at commit
e8bbff1): the same figures as the 64-cell slice at r_x 3 ohm to the
printed digits, so the same ratios.

Reference figures at typical: slice4 5.98 dBm, 39.6 %; 64 cells 18.62
dBm, 20.8 % (r_x 20 ohm) and 20.23 dBm, 45.6 % (r_x 3 ohm), against the
bench's 18.09 dBm, 19.7 % and 20.05 dBm, 44.6 %. Not measured: the
extracted 64-cell netlist (flat extraction of 128 cells is too slow); at
slice4 the extraction moved the slow corner's P_out ratio from 1.06 to
0.83, so the extracted 64-cell slow corner may come near the band's
lower edge.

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

- A sign-off report (drc, lvs, pex, sim) missing, failed or garbled;
  for a design whose top manifest lists "current_paths", the same for the
  current-density report (em), which must have judged that manifest and
  sim/results.json as they are now. For a design without them the gate
  prints "current density: not run: <design> has no supply grid in its
  manifest (its rails are its ports)".
- A report that does not speak for the design as it is now (printed NOT
  CURRENT): a product changed or removed since the step judged it
  ("older than its products", by `aster.build.verify_products`), a report
  without "products", or one that did not judge a file its step must
  judge in the cells of the build folder's manifests: drc every cell's
  .gds; lvs every cell's .gds, .cdl and .spice; pex those and the
  extracted netlist it names under "netlist"; sim the parameter file, the
  top cell's .spice and .json (its `bench_roles`) and, when the results
  hold extracted runs, that extracted netlist. So `python -m aster check` run alone after a layout
  change fails until the steps are run again. The pex step of this commit
  extracts the top cell only, so its report does not judge scpa_unit's
  views and `make check` fails on that until the extraction covers every
  cell.
- A results file that lacks a planned run or holds one not planned: the
  plan is both netlist kinds x the specification's three corners x the
  codes of params/<design>.toml [bench] (30 runs for slice4); the runs are
  named. Results of other bench designs are judged row by row (a missing
  corner or code leaves the row unmet).
- A run lacking P_drv or the input gap, or with the switch-gate gaps
  missing at a code above 0, present at code 0, or a least gap that is
  not the smaller of the two (a results file of the spine's bench fails
  so).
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
  `route.rs`), the decoder's gate-level logic (`logic.rs`), one module a
  cell (`cells/unit.rs`, `cells/slice.rs`, `cells/array.rs` (the 64-cell
  PA), `cells/stdcells.rs`, `cells/gcell.rs`, `cells/decoder.rs`;
  `cells/mod.rs` builds the library), and the writers (`gds_out.rs`,
  `lef_out.rs`, `netlist_out.rs`, `manifest.rs`, `dump.rs`). Its tests are
  in `gen/tests/`.
- `aster/` the Python package: `signoff/` (DRC, Vmim check, LVS, extraction,
  current density),
  `bench/` (output network, decks, coherent DFT, runs; `drivers.py`, the
  gated-cell bench; `reference.py`, the independent calculation of P_out
  and DE at full code), `spec.py`, `gate.py`,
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
