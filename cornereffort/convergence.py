# ------------------------------------------------------------------------------
# convergence.py    constraint settings against a converged reference
# ------------------------------------------------------------------------------
import argparse
import csv
import multiprocessing
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from . import cells, search, store
from .bench import BenchError
from .constraints import (ConstraintError, StateError, degrade_of, grid_corners, offset_range,
                          study_bench, table_key)
from .corners import WATCH_RANGE
from .engine import EngineError

# a boundary within the search's resolution of the reference's is held
BOUND = search.RESOLUTION
SCAN_STEP = 0.1                     # ps
SCAN_MARGIN = 0.5                   # ps beyond both boundaries
SCAN_REACH = 1.5                    # ps about each boundary where they lie far apart

CELLS = ("dfxtp_1", "dfxtp_4", "dfrtn_1", "sdfxtp_2", "dlxtn_1", "dlclkp_4")


@dataclass(frozen=True)
class Setting:
    options: str
    step: float                     # ps
    watch: float | None = None      # ns; None is the corner's

    @property
    def name(self):
        name = f"{self.options.removeprefix('method=gear ')} at {self.step:g} ps"
        return name if self.watch is None else f"{name}, watch {self.watch:g} ns"

    @classmethod
    def parse(cls, text):
        """OPTIONS@STEP or OPTIONS@STEP@WATCH, the step in ps and the watch in ns."""
        options, *numbers = text.split("@")
        try:
            if len(numbers) not in (1, 2):
                raise ValueError
            step, *watch = (float(number) for number in numbers)
        except ValueError:
            raise ConvergenceError(f"setting {text!r}: not OPTIONS@STEP or OPTIONS@STEP@WATCH "
                                   f"with the step in ps and the watch in ns") from None
        if not options or step <= 0:
            raise ConvergenceError(f"setting {text!r}: no options or a step that is not "
                                   f"positive")
        if watch and not WATCH_RANGE[0] <= watch[0] <= WATCH_RANGE[1]:
            raise ConvergenceError(f"setting {text!r}: a watch outside {WATCH_RANGE[0]:g} to "
                                   f"{WATCH_RANGE[1]:g} ns")
        return cls(options, step, watch[0] if watch else None)

    def apply(self, found):
        """Set the constraint runs' settings of found (a Constraints)."""
        found.options, found.max_step = self.options, self.step * 1e-12
        if self.watch is not None:
            found.watch = self.watch * 1e-9

    def __str__(self):
        text = f"{self.options}@{self.step:g}"
        return text if self.watch is None else f"{text}@{self.watch:g}"


REFERENCE = Setting("method=gear reltol=1e-6 trtol=0.05", 20)
TIGHTEST = Setting("method=gear reltol=1e-7 trtol=0.05", 2)
CANDIDATES = (Setting("method=gear reltol=1e-4 trtol=1", 20),
              Setting("method=gear reltol=1e-4 trtol=1", 5),
              Setting("method=gear reltol=1e-4 trtol=0.05", 20),
              Setting("method=gear reltol=1e-5 trtol=1", 20),
              Setting("method=gear reltol=1e-5 trtol=1", 5),
              Setting("method=gear reltol=1e-5 trtol=0.05", 20))

FIELDS = ("cell", "check", "edge", "slews", "state", "history", "setting", "value_ps",
          "failing_ps", "runs", "seconds", "error")
SCAN_FIELDS = ("cell", "check", "edge", "slews", "state", "history", "setting", "first_ps",
               "outcomes", "runs", "seconds", "error")


class ConvergenceError(RuntimeError):
    pass


def state_text(state):
    return ",".join(f"{pin}={level}" for pin, level in sorted(state.items()))


def entry_key(row):
    return (row["cell"], row["check"], row["edge"], row["slews"], row["state"], row["history"])


# ==============================================================================
# Searches and scans of one cell with one setting
# ==============================================================================
def probes_of(found, check, edge, point):
    """(history, side state, its name, measure function) of one table entry."""
    for history in found.histories(check):
        for state, what, measure_at in found.probes(check, edge, point, history):
            yield history, state, what, measure_at


def timed(found, row, work, errors):
    """The row with work()'s fields, or the error it raised, and its runs and seconds."""
    before, began = found.runs, time.perf_counter()
    try:
        row.update(work())
    except errors as error:
        row["error"] = str(error)
    row["runs"] = found.runs - before
    row["seconds"] = f"{time.perf_counter() - began:.3f}"
    return row


def search_job(root, corner_name, cell_name, setting, entries=None):
    """Rows of a full search at every grid corner, side state and history of every
    constraint table of the cell, or at the entries (cell, check, edge, slews) given."""
    labels = [check.label for check in cells.lookup(cell_name).checks]
    _, corner, checks, found = study_bench(cell_name, corner_name, labels, root=root)
    setting.apply(found)
    rows = []
    for check in checks:
        found.degrade = degrade_of(corner, found.cell, check)
        for edge in check.edges:
            for point in grid_corners(corner, found.cell, check, edge):
                slews = ",".join(f"{slew:g}" for slew in point)
                if entries is not None and (cell_name, check.label, edge, slews) not in entries:
                    continue
                start = search.half_width([slew * 1e-9 for slew in point],
                                          found.bench.delay_ref)
                for history, state, what, measure_at in probes_of(found, check, edge,
                                                                  list(point)):
                    row = {"cell": cell_name, "check": check.label, "edge": edge,
                           "slews": slews, "state": state_text(state), "history": history,
                           "setting": str(setting), "error": ""}

                    def work():
                        # a full search, kept in no table
                        result = found.find(check, measure_at, start, what,
                                            table_key(state, history))
                        return {"value_ps": f"{result.value * 1e12:.3f}",
                                "failing_ps": f"{result.failing * 1e12:.3f}"}
                    rows.append(timed(found, row, work, (ConstraintError,)))
        print(f"{cell_name} {corner_name} {setting.name}: {check.label} done, "
              f"{found.runs} runs", flush=True)
    return rows


def scan_job(root, corner_name, cell_name, setting, scans):
    """Outcomes at every offset of each (entry key, offsets) with the setting."""
    labels = sorted({key[1] for key, _ in scans})
    _, corner, checks, found = study_bench(cell_name, corner_name, labels, root=root)
    setting.apply(found)
    by_label = {check.label: check for check in checks}
    rows = []
    for key, offsets in scans:
        _, label, edge, slews, state, history = key
        check = by_label[label]
        found.degrade = degrade_of(corner, found.cell, check)
        point = [float(slew) for slew in slews.split(",")]
        start = search.half_width([slew * 1e-9 for slew in point], found.bench.delay_ref)
        row = dict(zip(SCAN_FIELDS, (*key, str(setting), f"{offsets[0] * 1e12:.3f}")))
        row["error"] = ""

        def work():
            measure_at = next((measure for own, probed, _, measure in
                               probes_of(found, check, edge, point)
                               if own == history and state_text(probed) == state), None)
            if measure_at is None:
                raise ConvergenceError(f"{key}: no such side state and history")
            relaxed = measure_at(start)
            if not relaxed.reached:
                raise ConvergenceError(f"{key}: the relaxed end of the bracket fails")
            return {"outcomes": "".join(
                "p" if search.passes(measure_at(offset), relaxed.delay, found.degrade) else "f"
                for offset in offsets)}
        rows.append(timed(found, row, work, (ConvergenceError, StateError)))
        print(f"{cell_name} {corner_name} {setting.name}: scanned {label} {edge} ({slews}) "
              f"{state} {history}", flush=True)
    return rows


# ==============================================================================
# Jobs on the workers
# ==============================================================================
CELL_WEIGHT = {"sdfxtp_2": 5.0, "dfrtn_1": 2.5}


def setting_weight(setting):
    # tighter tolerances and shorter steps take more time points a run
    options = dict(item.split("=") for item in setting.options.split() if "=" in item)
    return (1e-4 / float(options.get("reltol", 1e-3))) ** 0.5 \
        * (1 / float(options.get("trtol", 7))) ** 0.3 * (20 / setting.step) ** 0.6 \
        * (1 + (setting.watch or 0) / 50)


def run_jobs(jobs, workers, task):
    """Results of task(*job) for every job, the longest first, one process a job."""
    context = multiprocessing.get_context("spawn")
    rows, failures = [], []
    with ProcessPoolExecutor(max_workers=workers, mp_context=context,
                             max_tasks_per_child=1) as pool:
        futures = {pool.submit(task, *job): job for job in jobs}
        for done, future in enumerate(as_completed(futures), 1):
            job = futures[future]
            try:
                rows.extend(future.result())
            except (ConstraintError, BenchError, EngineError, OSError) as error:
                failures.append(f"{job[2]} with {job[3]}: {error}")
            print(f"convergence: {done} of {len(jobs)} jobs done ({job[2]}, {job[3].name})",
                  flush=True)
    if failures:
        raise ConvergenceError("; ".join(failures))
    return rows


def write_rows(path, fields, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as file:
        writer = csv.DictWriter(file, fields, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def read_rows(path, fields):
    try:
        with open(path, newline="") as file:
            rows = list(csv.DictReader(file))
    except OSError as error:
        raise ConvergenceError(f"{path}: cannot read ({error.strerror})") from None
    if not rows:
        raise ConvergenceError(f"{path}: no rows")
    missing = [field for field in fields if field not in rows[0]]
    if missing:
        raise ConvergenceError(f"{path}: no column {', '.join(missing)}")
    return rows


# ==============================================================================
# Comparison with the reference
# ==============================================================================
@dataclass
class Summary:
    setting: str
    worst: float | None = None      # largest |difference| from the reference (ps)
    where: tuple | None = None
    signed: float | None = None
    misses: int = 0                 # entries more than BOUND away
    missing: int = 0                # entries with no value of the setting or the reference
    runs: int = 0
    seconds: float = 0.0

    @property
    def per_run(self):
        return self.seconds / self.runs if self.runs else None

    @property
    def holds(self):
        return self.worst is not None and self.missing == 0 and self.worst <= BOUND * 1e12


def value_of(row, path):
    if row["error"]:
        return None
    try:
        return float(row["value_ps"])
    except (KeyError, ValueError):
        raise ConvergenceError(f"{path}: unparsed value {row.get('value_ps')!r} at "
                               f"{entry_key(row)}") from None


def compare(rows, reference=REFERENCE, path="rows", unheld=()):
    """Summary of every setting against the reference's values, by check
    ((cell, check) -> {setting: Summary}) and over all checks but the unheld
    entries ({setting: Summary})."""
    values = {}
    for row in rows:
        values.setdefault(row["setting"], {})[entry_key(row)] = (value_of(row, path), row)
    if str(reference) not in values:
        raise ConvergenceError(f"{path}: no rows of the reference {reference}")
    truth = values.pop(str(reference))
    by_check, overall = {}, {}
    for setting, found in values.items():
        total = overall.setdefault(setting, Summary(setting))
        for key, (value, row) in found.items():
            check = by_check.setdefault(key[:2], {}).setdefault(setting, Summary(setting))
            for summary in (check, total):
                summary.runs += int(row["runs"])
                summary.seconds += float(row["seconds"])
            known = truth.get(key, (None, None))[0]
            judged = (check, total) if key not in unheld else (check,)
            if value is None or known is None:
                for summary in judged:
                    summary.missing += 1
                continue
            difference = value - known
            for summary in judged:
                if summary.worst is None or abs(difference) > summary.worst:
                    summary.worst, summary.signed, summary.where = \
                        abs(difference), difference, key
                summary.misses += abs(difference) > BOUND * 1e12
        studied = {key[0] for key in found}
        total.missing += sum(key[0] in studied and key not in found for key in truth)
    return by_check, overall


def unheld(rows, reference=REFERENCE, path="rows"):
    """Entries that no setting holds within BOUND of the reference: {key: (least
    difference, its setting)}."""
    truth = {entry_key(row): value_of(row, path) for row in rows
             if row["setting"] == str(reference)}
    best = {}
    for row in rows:
        key = entry_key(row)
        if row["setting"] == str(reference) or truth.get(key) is None:
            continue
        value = value_of(row, path)
        difference = abs(value - truth[key]) if value is not None else float("inf")
        if key not in best or difference < best[key][0]:
            best[key] = (difference, row["setting"])
    return {key: found for key, found in best.items() if found[0] > BOUND * 1e12}


def choose(overall):
    """The cheapest setting that holds every entry (least seconds over the same
    searches); a tie keeps the first. None where no setting holds."""
    held = [summary for summary in overall.values() if summary.holds]
    return min(held, key=lambda summary: summary.seconds) if held else None


def misses(rows, reference=REFERENCE, path="rows"):
    """(entry key, setting, value, reference value) of every entry more than BOUND away."""
    truth = {entry_key(row): value_of(row, path) for row in rows
             if row["setting"] == str(reference)}
    found = []
    for row in rows:
        if row["setting"] == str(reference):
            continue
        value, known = value_of(row, path), truth.get(entry_key(row))
        if value is not None and known is not None and abs(value - known) > BOUND * 1e12:
            found.append((entry_key(row), row["setting"], value, known))
    return found


def scan_offsets(value, known):
    """Offsets (s) at SCAN_STEP over both boundaries and SCAN_MARGIN beyond them, or
    SCAN_REACH about each where that would take more than constraints' limit."""
    low, high = sorted((value, known))
    text = f"{low - SCAN_MARGIN:.1f}:{high + SCAN_MARGIN:.1f}:{SCAN_STEP}"
    try:
        return offset_range(text)
    except ConstraintError:
        pass
    first = offset_range(f"{low - SCAN_REACH:.1f}:{low + SCAN_REACH:.1f}:{SCAN_STEP}")
    second = offset_range(f"{high - SCAN_REACH:.1f}:{high + SCAN_REACH:.1f}:{SCAN_STEP}")
    return first + second


def scan_figures(row):
    """(boundary, span) in ps of one scan: the least offset above the last fail, and
    how far passes and fails alternate (0 where every fail lies below every pass).
    None where the scan holds no fail followed by a pass."""
    first, outcomes = float(row["first_ps"]), row["outcomes"]
    if not outcomes or set(outcomes) - {"p", "f"}:
        raise ConvergenceError(f"scan {entry_key(row)}: garbled outcomes {outcomes!r}")
    offsets = [first + k * SCAN_STEP for k in range(len(outcomes))]
    fails = [offset for offset, outcome in zip(offsets, outcomes) if outcome == "f"]
    passes = [offset for offset, outcome in zip(offsets, outcomes) if outcome == "p"]
    if not fails or not passes or max(passes) < min(fails):
        return None
    above = [offset for offset in passes if offset > max(fails)]
    boundary = min(above) if above else None
    return boundary, max(0.0, max(fails) - min(passes))


@dataclass
class ScanSummary:
    setting: str
    scanned: int = 0
    alternating: int = 0            # scans with a pass below a fail
    widest: float = 0.0             # widest alternation span (ps)
    where: tuple | None = None
    away: int = 0                   # scanned boundaries more than BOUND from the reference


def scan_summary(scans, rows, reference=REFERENCE, path="scans"):
    """{setting: ScanSummary} of the scans against the reference's search values."""
    truth = {entry_key(row): value_of(row, path) for row in rows
             if row["setting"] == str(reference)}
    found = {}
    for scan in scans:
        summary = found.setdefault(scan["setting"], ScanSummary(scan["setting"]))
        if scan["error"]:
            raise ConvergenceError(f"{path}: scan {entry_key(scan)} failed: {scan['error']}")
        figures = scan_figures(scan)
        if figures is None:
            raise ConvergenceError(f"{path}: scan {entry_key(scan)} holds no fail below a "
                                   f"pass")
        boundary, span = figures
        summary.scanned += 1
        summary.alternating += span > 0
        if span > summary.widest:
            summary.widest, summary.where = span, entry_key(scan)
        known = truth.get(entry_key(scan))
        if boundary is None or known is None or abs(boundary - known) > BOUND * 1e12:
            summary.away += 1
    return found


# ==============================================================================
# Command
# ==============================================================================
def entries_of(path):
    rows = read_rows(path, ("cell", "check", "edge", "slews"))
    return {(row["cell"], row["check"], row["edge"], row["slews"]) for row in rows}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m cornereffort.convergence",
                                     description="constraint settings against a converged "
                                                 "reference at the grid corners")
    commands = parser.add_subparsers(dest="command", required=True)
    searches = commands.add_parser("search", help="a full search with each setting")
    searches.add_argument("--corner", default="nominal")
    searches.add_argument("--cells", default=",".join(CELLS))
    searches.add_argument("--setting", action="append", default=None,
                          help="OPTIONS@STEP (ps) or OPTIONS@STEP@WATCH (ns), repeated; "
                               "default the reference and the candidates")
    searches.add_argument("--entries", default=None,
                          help="CSV of cell, check, edge, slews: only those entries")
    searches.add_argument("--jobs", type=int, default=8)
    searches.add_argument("-o", "--output", required=True)
    scans = commands.add_parser("scan", help="outcomes at 0.1 ps where a setting misses")
    scans.add_argument("--corner", default="nominal")
    scans.add_argument("--jobs", type=int, default=8)
    scans.add_argument("-o", "--output", required=True)
    scans.add_argument("rows", nargs="+")
    report = commands.add_parser("report", help="the table and the setting chosen")
    report.add_argument("--scans", default=None)
    report.add_argument("--reference", default=str(REFERENCE),
                        help=f"OPTIONS@STEP or OPTIONS@STEP@WATCH of the reference, "
                             f"default {REFERENCE}")
    report.add_argument("--entries", default=None,
                        help="CSV of cell, check, edge, slews: only those entries")
    report.add_argument("rows", nargs="+")
    options = parser.parse_args(arguments)
    try:
        if options.command == "search":
            return search_main(options)
        if options.command == "scan":
            return scan_main(options)
        return report_main(options)
    except ConvergenceError as error:
        print(f"python -m cornereffort.convergence: {error}", file=sys.stderr)
        return 1


def search_main(options):
    settings = [Setting.parse(text) for text in options.setting] if options.setting else \
        [REFERENCE, *CANDIDATES]
    names = [name for name in options.cells.split(",") if name]
    for name in names:
        cells.lookup(name)
    entries = entries_of(options.entries) if options.entries else None
    jobs = sorted(((".", options.corner, name, setting, entries) for name in names
                   for setting in settings),
                  key=lambda job: -CELL_WEIGHT.get(job[2], 1.0) * setting_weight(job[3]))
    return run_and_write(jobs, options, search_job, FIELDS, "searches")


def run_and_write(jobs, options, task, fields, what):
    began = time.time()
    rows = run_jobs(jobs, options.jobs, task) if jobs else []
    write_rows(options.output, fields, rows)
    print(f"convergence: {len(rows)} {what} at {options.corner} in {time.time() - began:.0f} s "
          f"on {options.jobs} workers, {options.output}")
    return 0


def scan_main(options):
    rows = [row for path in options.rows for row in read_rows(path, FIELDS)]
    wanted = {}
    for key, setting, value, known in misses(rows):
        wanted.setdefault((key[0], setting), []).append((key, scan_offsets(value, known)))
    jobs = [(".", options.corner, cell_name, Setting.parse(setting), scans)
            for (cell_name, setting), scans in wanted.items()]
    jobs.sort(key=lambda job: -len(job[4]) * setting_weight(job[3]))
    return run_and_write(jobs, options, scan_job, SCAN_FIELDS, "scans")


def report_main(options):
    rows = [row for path in options.rows for row in read_rows(path, FIELDS)]
    if options.entries:
        entries = entries_of(options.entries)
        rows = [row for row in rows if entry_key(row)[:4] in entries]
    path, reference = ", ".join(options.rows), Setting.parse(options.reference)
    left_out = unheld(rows, reference, path)
    by_check, overall = compare(rows, reference, path, left_out)
    settings = list(overall)
    print("| check | " + " | ".join(Setting.parse(name).name for name in settings) + " |")
    print("|---|" + "---|" * len(settings))
    for (cell_name, label), found in sorted(by_check.items()):
        figures = []
        for name in settings:
            summary = found.get(name)
            if summary is None or summary.worst is None:
                figures.append("-")
            else:
                figures.append(f"{summary.signed:+.1f}" + (f" ({summary.missing} failed)"
                                                          if summary.missing else ""))
        print(f"| {cell_name} {label} | " + " | ".join(figures) + " |")
    print()
    print("| setting | worst difference (ps) | where | entries over 0.5 ps | failed "
          "| runs | s a run | searches (s) |")
    print("|---|---|---|---|---|---|---|---|")
    for name in settings:
        summary = overall[name]
        where = " ".join(summary.where) if summary.where else "-"
        worst = f"{summary.signed:+.2f}" if summary.worst is not None else "-"
        per_run = f"{summary.per_run:.3f}" if summary.per_run else "-"
        print(f"| {Setting.parse(name).name} | {worst} | {where} | {summary.misses} | "
              f"{summary.missing} | {summary.runs} | {per_run} | {summary.seconds:.0f} |")
    for key, (difference, setting) in sorted(left_out.items()):
        print(f"held by no setting: {' '.join(key)}, at best {difference:.2f} ps "
              f"({Setting.parse(setting).name})")
    failed = [row for row in rows if row["error"]]
    for row in failed:
        print(f"failed: {Setting.parse(row['setting']).name} {' '.join(entry_key(row))}: "
              f"{row['error']}")
    if options.scans:
        print()
        print("| setting | entries scanned | alternating | widest span (ps) | where | "
              "scanned boundary over 0.5 ps from the reference |")
        print("|---|---|---|---|---|---|")
        found = scan_summary(read_rows(options.scans, SCAN_FIELDS), rows, reference,
                             options.scans)
        for name, summary in found.items():
            where = " ".join(summary.where) if summary.where else "-"
            print(f"| {Setting.parse(name).name} | {summary.scanned} | {summary.alternating} | "
                  f"{summary.widest:.1f} | {where} | {summary.away} |")
    chosen = choose(overall)
    print()
    print(f"chosen: {Setting.parse(chosen.setting).name}, {chosen.per_run:.3f} s a run"
          if chosen else "chosen: no setting holds every entry within 0.5 ps")
    return 0 if chosen else 1


if __name__ == "__main__":
    raise SystemExit(main())
