"""DRC: the kit's KLayout deck (main tables and extra rules) plus the Vmim check.

run_drc(gds, cell, run_dir) runs the kit's run_drc.py with --no_density and
--antenna and without --disable_extra_rules, so the main tables, the extra
rules (sg13g2_maximal) and the antenna rules run (density and fill are left
to a finished tile). The verdict is the count of <item> elements in the
report database, read by XML parsing; the script's exit code is recorded
only. The run is an error (FlowError) when:
  - no .lyrdb is written, or one does not parse, or it has no <items>;
  - a table's report is missing: the merged report must carry the rule
    categories of both decks (MAIN_SENTINELS and EXTRA_SENTINELS), and each
    deck's log must have its completion line;
  - the driver log has no completion line, or says it skipped a report it
    could not parse, or names violated rules other than the ones counted.

step(design) runs both checks on every cell of build/<design>/ (the Vmim
check told the number of cap_cmim devices the cell's manifest lists) and
writes build/<design>/drc/report.json.
"""
from __future__ import annotations

import re
import sys
import xml.etree.ElementTree as ET
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..paths import FlowError, build_dir
from ..build import cell_file, design_manifests, manifest_devices, products, write_step_report
from . import HEAVY_SLOTS, TOOL_THREADS, fresh_run_dir, kit_klayout_dir, kit_python, run_tool

DRC_TIMEOUT_S = 1800.0

# Rule categories that only the main deck (ihp-sg13g2.drc, table 'main') or
# only the extra-rules deck (sg13g2_maximal.drc) declares; read off the two
# decks' reports of a run on a two-rectangle layout. Each deck declares its
# categories whether or not it finds a violation.
MAIN_SENTINELS = frozenset({"M1.a", "M1.b", "TV1.a", "TV1.d", "TM1.a"})
EXTRA_SENTINELS = frozenset({"M1.c", "Cnt.g", "MIM.a", "MIM.h"})
# Categories of the antenna deck (antenna.drc, run by --antenna); its log
# has no completion line of its own, so the last rule it executes stands in.
ANTENNA_SENTINELS = frozenset({"Ant.a", "Ant.b_Metal1", "Ant.e_TopMetal1", "Ant.i"})
_ANTENNA_LAST = re.compile(r"Executing rule Ant\.i\b")

# Completion lines of the kit's driver and of each deck's own log.
_DRIVER_DONE = "Total DRC Run time"
_DRIVER_PASS = "KLayout DRC Check Passed"
_DRIVER_FAIL = "KLayout DRC Check Failed"
_MAIN_DONE = re.compile(r"KLayout DRC run for tables 'main' completed in")
_EXTRA_DONE = re.compile(r"KLayout DRC run for maximum ruleSet completed in")
_VIOLATED = re.compile(r"Violated rules are : \{(.*)\}")


@dataclass(frozen=True)
class RdbCount:
    """Items of one KLayout report database, by rule category."""
    path: Path
    categories: frozenset[str]
    by_rule: dict[str, int]

    @property
    def errors(self) -> int:
        return sum(self.by_rule.values())


def _strip_category(text: str) -> str:
    # Items name their category as 'M1.b' (quoted); nested ones as 'a'.'b'.
    parts = [p.strip("'") for p in re.findall(r"'[^']*'|[^.]+", text or "")]
    name = ".".join(p for p in parts if p)
    if not name:
        raise FlowError(f"item without a category: {text!r}")
    return name


def count_lyrdb(path: Path) -> RdbCount:
    """Count <item> elements per category of a .lyrdb (XML), strictly."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"DRC report missing: {path}")
    if path.stat().st_size == 0:
        raise FlowError(f"DRC report empty: {path}")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as exc:
        raise FlowError(f"DRC report {path} does not parse: {exc}") from exc
    if root.tag != "report-database":
        raise FlowError(f"{path} is not a KLayout report database (root <{root.tag}>)")
    cats_el = root.find("categories")
    items_el = root.find("items")
    if cats_el is None or items_el is None:
        raise FlowError(f"{path} lacks <categories> or <items>")

    categories: set[str] = set()

    def walk(el: ET.Element, prefix: str) -> None:
        for c in el.findall("category"):
            name = c.findtext("name")
            if not name:
                raise FlowError(f"{path}: category without a name")
            full = f"{prefix}{name}"
            categories.add(full)
            sub = c.find("categories")
            if sub is not None:
                walk(sub, full + ".")

    walk(cats_el, "")
    counts: Counter[str] = Counter()
    for item in items_el.iter("item"):
        counts[_strip_category(item.findtext("category"))] += 1
    unknown = set(counts) - categories
    if unknown:
        raise FlowError(f"{path}: items in undeclared categories {sorted(unknown)}")
    # Every element under <items> must be an <item>: anything else is a format
    # this parser does not know.
    others = {child.tag for child in items_el if child.tag != "item"}
    if others:
        raise FlowError(f"{path}: unexpected elements under <items>: {sorted(others)}")
    return RdbCount(path, frozenset(categories), dict(sorted(counts.items())))


@dataclass(frozen=True)
class DrcReport:
    """Parsed result of one DRC run (kit deck, or the Vmim check)."""
    tool: str
    gds: Path
    cell: str
    run_dir: Path
    reports: tuple[Path, ...]
    by_rule: dict[str, int]
    rules_checked: int
    seconds: float
    exit_code: int | None = None
    notes: tuple[str, ...] = field(default=())

    @property
    def errors(self) -> int:
        return sum(self.by_rule.values())

    @property
    def passed(self) -> bool:
        return self.errors == 0


def _deck_logs(run_dir: Path, stem: str, cell: str) -> tuple[Path, Path, Path]:
    return (run_dir / f"{stem}_{cell}_main.log",
            run_dir / f"{stem}_{cell}_sg13g2_maximal.log",
            run_dir / f"{stem}_{cell}_antenna.log")


def parse_drc_run(run_dir: Path, gds_stem: str, cell: str, driver_log: Path) -> tuple[RdbCount, list[str]]:
    """Check completion lines and count the kit deck's report in run_dir."""
    run_dir = Path(run_dir)
    try:
        driver = driver_log.read_text(errors="replace")
    except FileNotFoundError as exc:
        raise FlowError(f"DRC driver log missing: {driver_log}") from exc
    if _DRIVER_DONE not in driver:
        raise FlowError(f"DRC driver log {driver_log} has no completion line ({_DRIVER_DONE!r})")
    if "Error parsing" in driver or "Traceback" in driver:
        raise FlowError(f"DRC driver log {driver_log} reports a parse error or crash")
    said_pass = _DRIVER_PASS in driver
    said_fail = _DRIVER_FAIL in driver
    if said_pass == said_fail:
        raise FlowError(f"DRC driver log {driver_log} has neither or both verdict lines")

    main_log, extra_log, antenna_log = _deck_logs(run_dir, gds_stem, cell)
    for log, pat in ((main_log, _MAIN_DONE), (extra_log, _EXTRA_DONE),
                     (antenna_log, _ANTENNA_LAST)):
        if not log.is_file():
            raise FlowError(f"DRC table log missing: {log}")
        if not pat.search(log.read_text(errors="replace")):
            raise FlowError(f"DRC table log {log} has no completion line")

    rdbs = sorted(run_dir.glob("*.lyrdb"))
    if not rdbs:
        raise FlowError(f"no .lyrdb in {run_dir}")
    full = run_dir / f"{gds_stem}_{cell}_full.lyrdb"
    if full not in rdbs:
        raise FlowError(f"merged DRC report missing: {full} (found {[p.name for p in rdbs]})")
    # Parse every report present; the merged one carries both decks' items.
    counted = [count_lyrdb(p) for p in rdbs]
    merged = next(c for c in counted if c.path == full)
    for name, sentinels in (("main", MAIN_SENTINELS), ("extra rules", EXTRA_SENTINELS),
                            ("antenna", ANTENNA_SENTINELS)):
        missing = sentinels - merged.categories
        if missing:
            raise FlowError(f"{full}: the {name} table's report is missing "
                            f"(no categories {sorted(missing)})")

    notes = []
    m = _VIOLATED.search(driver)
    named = set(re.findall(r"'([^']*)'", m.group(1))) if m else set()
    counted_rules = {r for r, n in merged.by_rule.items() if n}
    if said_fail and not m:
        raise FlowError(f"{driver_log}: failure without the list of violated rules")
    if named != counted_rules:
        raise FlowError(f"{driver_log} names violated rules {sorted(named)} but the "
                        f"report has items in {sorted(counted_rules)}")
    if said_pass and merged.errors:
        raise FlowError(f"{driver_log} says passed but {full} has {merged.errors} items")
    return merged, notes


def run_drc(gds: Path, cell: str, run_dir: Path) -> DrcReport:
    """Kit DRC (main tables, extra rules, antenna; no density) of cell in gds."""
    gds = Path(gds).resolve()
    if not gds.is_file() or gds.stat().st_size == 0:
        raise FlowError(f"GDS missing or empty: {gds}")
    run_dir = fresh_run_dir(run_dir)
    script = kit_klayout_dir() / "drc" / "run_drc.py"
    if not script.is_file():
        raise FlowError(f"kit DRC script not found: {script}")
    cmd = [kit_python(), str(script), f"--path={gds}", f"--run_dir={run_dir}",
           f"--topcell={cell}", "--no_density", "--antenna",
           f"--density_thr={TOOL_THREADS}"]
    run = run_tool(cmd, run_dir, "run_drc.out", timeout=DRC_TIMEOUT_S)
    crash = klayout_crash(run.log)
    retried: list[str] = []
    if crash:
        # KLayout died on a signal (seen once in CI: signal 11 in the extra
        # rules of the slice, which ran clean three times after): the run
        # decided nothing. One more run in a fresh folder; a second crash
        # fails the step (parse_drc_run finds no completion line).
        retried.append(f"first run crashed ({crash}), log {run.log}; run again")
        first_log = run.log.read_text(errors="replace")
        run_dir = fresh_run_dir(run_dir)
        (run_dir / "crashed_run_drc.out").write_text(first_log)
        run = run_tool(cmd, run_dir, "run_drc.out", timeout=DRC_TIMEOUT_S)
    merged, notes = parse_drc_run(run_dir, gds.stem, cell, run.log)
    return DrcReport("kit", gds, cell, run_dir, (merged.path,), merged.by_rule,
                     len(merged.categories), run.seconds, run.returncode, tuple(retried + list(notes)))


def klayout_crash(log: Path) -> str | None:
    """The crash line of a KLayout run's log ("ERROR: Signal number: N"), or
    None when the log has none."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError:
        return None
    m = re.search(r"ERROR: Signal number: \d+", text)
    return m.group(0) if m else None


# -------------------------------------------------------------------- step

def check_cell(gds: Path, cell: str, run_root: Path, *, cap_cmim: int) -> tuple[DrcReport, DrcReport]:
    """Kit DRC and the Vmim check of one cell that holds cap_cmim MIM devices."""
    from .vmim import run_vmim  # local: vmim imports count_lyrdb from here
    kit = run_drc(gds, cell, run_root / cell / "kit")
    vm = run_vmim(gds, cell, run_root / cell / "vmim", cap_cmim=cap_cmim)
    return kit, vm


def step(design: str) -> int:
    manifests = design_manifests(design)
    run_root = build_dir(design) / "drc"
    cells: dict[str, dict] = {}
    total = 0
    judged = products(design, [cell_file(design, c, "gds") for c in manifests])
    # read every manifest's MIM count before any tool runs
    mims = {cell: manifest_devices(man).get("cap_cmim", 0) for cell, man in manifests.items()}
    # the cells' runs take heavy-job slots (at most HEAVY_SLOTS at once on the machine)
    with ThreadPoolExecutor(max_workers=HEAVY_SLOTS) as pool:
        futures = {cell: pool.submit(check_cell, cell_file(design, cell, "gds"), cell, run_root,
                                     cap_cmim=mims[cell]) for cell in manifests}
        runs = {cell: f.result() for cell, f in futures.items()}
    for cell in manifests:
        kit, vm = runs[cell]
        by_rule = {r: n for r, n in kit.by_rule.items() if n}
        by_rule.update({r: n for r, n in vm.by_rule.items() if n})
        errors = kit.errors + vm.errors
        total += errors
        cells[cell] = {
            "errors": errors,
            "by_rule": dict(sorted(by_rule.items())),
            "kit_errors": kit.errors,
            "vmim_errors": vm.errors,
            "kit_rules_checked": kit.rules_checked,
            "vmim_rules_checked": vm.rules_checked,
            "reports": [str(p) for p in kit.reports + vm.reports],
            "notes": list(kit.notes + vm.notes),
            "seconds": round(kit.seconds + vm.seconds, 2),
        }
        rules = ", ".join(f"{r}={n}" for r, n in sorted(by_rule.items())) or "-"
        print(f"drc: {cell}: {errors} errors (kit deck {kit.errors} over "
              f"{kit.rules_checked} rules, Vmim check {vm.errors} over "
              f"{vm.rules_checked} rules) {rules} [{kit.seconds:.1f} s]")
    passed = total == 0
    write_step_report(design, "drc", passed, {"cells": cells, "errors": total}, judged)
    print(f"drc: {'PASSED' if passed else 'FAILED'}: {total} errors in {len(cells)} cells")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(step(sys.argv[1] if len(sys.argv) > 1 else "slice4"))
