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

`.ci/run` installs the Debian packages the flow calls and runs `make test`.

## Flow

    params/slice4.toml           typed parameters (unit cell, array, bench)
      -> gen/ (Rust: aster-gen)  rule table, layer table, devices, blocks, views
      -> build/slice4/           <cell>.gds .lef .spice .cdl .json for scpa_unit and scpa_slice4
      -> drc, lvs, pex           python -m aster drc|lvs|pex   (build/slice4/<step>/report.json)
      -> sim                     python -m aster sim           (ngspice benches, results.json)
      -> check                   python -m aster check         (the gate and its UNMET list)

`make generate|drc|lvs|pex|sim|check` runs one step; `DESIGN=name` picks
`params/name.toml`. `make golden` rewrites the generator's structural
goldens (tests/cases/golden); nothing else does.

## Layout of the repository

- `params/` typed design parameters.
- `gen/` the Rust generator (gds21, lef21).
- `aster/` the Python package: `signoff/` (DRC, Vmim check, LVS, extraction),
  `bench/` (output network, decks, coherent DFT, runs), `spec.py`, `gate.py`.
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
