"""The thermometer decoder in ngspice: one run, every code.

The generated decoder (its ngspice netlist, build/slice4/<decoder_name>.spice)
runs alone with the kit's typical MOS models at the typical corner's
input-rail voltage (the decoder runs from the driver rail). One ngspice run
sets the code bits B0..B{k-1} to each code n = 0 .. 2^k - 1 in turn
(`alter`) and takes an operating point; EN_k must be high (at least 90 % of
the rail) exactly when k < n, saturating at N cells, and low (at most 10 %)
otherwise. Port names come from the decoder's manifest.
"""
from __future__ import annotations

import json
import re
import shutil
import subprocess

from aster import spec
from aster.bench import deck as deck_mod
from aster.bench import run as run_mod
from aster.paths import load_params

PARAMS = load_params("slice4")
DEC = PARAMS["design"]["decoder_name"]
N = PARAMS["array"]["cells_per_side"]
_V = re.compile(r"^v\((en\d+)\)\s*=\s*(\S+)", re.IGNORECASE)


def test_decoder_enables_every_code(built_design, tmp_path):
    man = json.loads((built_design / f"{DEC}.json").read_text())
    ports = [p["name"] for p in man["ports"]]
    bits = [p for p in ports if re.fullmatch(r"B\d+", p)]
    ens = [p for p in ports if re.fullmatch(r"EN\d+", p)]
    assert bits == [f"B{i}" for i in range(len(bits))] and len(ens) == N, ports
    corner = spec.corners()["typical"]
    vdd = float(corner["vin_v"])
    node = {p: ("0" if p == "VSS" else p.lower()) for p in ports}
    lines = [
        f"* {DEC} alone: every code, one operating point each",
        f".lib {deck_mod.models_dir() / 'cornerMOSlv.lib'} {corner['mos']}",
        f".include {(built_design / f'{DEC}.spice').resolve()}",
        f".temp {float(corner['temp_c']):g}",
        f"XDEC {' '.join(node[p] for p in ports)} {DEC}",
        f"VDD vdd 0 DC {vdd}",
        *(f"V{b} {b.lower()} 0 DC 0" for b in bits),
        ".control",
        "set num_threads=1",
    ]
    codes = range(2 ** len(bits))
    for n in codes:
        for i, b in enumerate(bits):
            lines.append(f"alter V{b} dc = {vdd if (n >> i) & 1 else 0}")
        lines += ["op", f"echo CODE {n}", "print " + " ".join(f"v({e.lower()})" for e in ens)]
    lines += [f"echo {run_mod.DONE_MARK}", "quit", ".endc", ".end", ""]
    (tmp_path / "dec.cir").write_text("\n".join(lines))
    shutil.copyfile(deck_mod.kit_spiceinit(), tmp_path / ".spiceinit")
    proc = subprocess.run(["ngspice", "-b", "dec.cir"], cwd=tmp_path, env=run_mod.ngspice_env(),
                          capture_output=True, text=True, timeout=120)
    log = proc.stdout + "\n" + proc.stderr
    assert proc.returncode == 0, log[-3000:]
    run_mod.check_log(log)
    got: dict[int, dict[str, float]] = {}
    code = None
    for line in log.splitlines():
        s = line.strip()
        if s.startswith("CODE "):
            code = int(s.split()[1])
            got[code] = {}
        elif (m := _V.match(s)) and code is not None:
            got[code][m.group(1).upper()] = float(m.group(2))
    assert sorted(got) == list(codes), log[-3000:]
    for n in codes:
        assert sorted(got[n]) == sorted(ens), (n, got[n])
        for e in ens:
            k = int(e[2:])
            v = got[n][e]
            if k < min(n, N):
                assert v >= 0.9 * vdd, f"code {n}: {e} = {v} V, expected high"
            else:
                assert v <= 0.1 * vdd, f"code {n}: {e} = {v} V, expected low"
