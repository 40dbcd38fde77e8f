# ------------------------------------------------------------------------------
# chains.py    second simulation of the fanout chains
# ------------------------------------------------------------------------------
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .second import SecondError, simulate

DECK       = Path(__file__).parent / "decks" / "chains.sp"
CELL       = "sky130_fd_sc_hd__inv_1"
STAGES     = 5          # stages of each chain; the middle one is measured
MEASURED   = 3
INPUT_SLEW = 0.05       # ns, 20 to 80% over derate, into the first stage
STEP       = 5e-12
FANOUT     = 4
BOUND_PCT  = 2.0
SETTLED    = 0.02       # share of the supply

_VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)")


class ChainError(RuntimeError):
    pass


@dataclass(frozen=True)
class Figures:
    tau:   float        # ns
    p_inv: float
    fo4:   float        # ns, the measured stage at fanout 4
    s_ref: float        # ns, that stage's output transition, rise and fall mean


# ==============================================================================
# Deck
# ==============================================================================
def chain_netlist(fanouts, ports):
    """Chains of inverters, every stage's output driving exactly h inverter inputs."""
    lines = []
    for h in fanouts:
        if h != int(h) or h < 1:
            raise ChainError(f"fanout {h} is not a whole number of at least 1")
        h = int(h)
        for stage in range(1, STAGES + 1):
            driven = f"s{h}_{stage}"
            source = "in" if stage == 1 else f"s{h}_{stage - 1}"
            lines.append(_inverter(f"xs{h}_{stage}", source, driven, ports))

            # the next stage is one of the h inputs; the last stage drives h loads
            loads = h if stage == STAGES else h - 1
            lines += [_inverter(f"xl{h}_{stage}_{k}", driven, f"l{h}_{stage}_{k}", ports)
                      for k in range(loads)]
    return "\n".join(lines)


def _inverter(name, a, y, ports):
    if "A" not in ports or "Y" not in ports:
        raise ChainError(f"{CELL} has ports {' '.join(ports)}, not A and Y")
    nets = [a if port == "A" else y if port == "Y" else port for port in ports]
    return f"{name:<14} {' '.join(nets)}  {CELL}"


def timing(header):
    """Input ramps, window per edge and stop time (s)."""
    t = header.thresholds
    rise = INPUT_SLEW * 1e-9 * t.slew_derate / (t.slew_upper_rise - t.slew_lower_rise)
    fall = INPUT_SLEW * 1e-9 * t.slew_derate / (t.slew_upper_fall - t.slew_lower_fall)
    window = 2e-9 * (1.8 / header.vdd) ** 3
    start = 0.2e-9
    return rise, fall, start, window, start + 2 * window


def measures(fanouts, header):
    """meas lines: the measured stage's delay on both edges, its slews at fanout 4, settling."""
    t, vdd = header.thresholds, header.vdd
    start, window, stop = timing(header)[2:]
    lines = []
    for h in fanouts:
        before, node = f"v(s{int(h)}_{MEASURED - 1})", f"v(s{int(h)}_{MEASURED})"
        for edge, rising in (("rise", True), ("fall", False)):
            sense, other = ("rise", "fall") if rising else ("fall", "rise")
            level_in = (t.input_fall if rising else t.input_rise) * vdd
            level_out = (t.output_rise if rising else t.output_fall) * vdd
            lines.append(f"meas tran {edge}_{int(h)} trig {before} val={level_in:.6g} {other}=1 "
                         f"targ {node} val={level_out:.6g} {sense}=1")
            if h == FANOUT:
                lower = (t.slew_lower_rise if rising else t.slew_lower_fall) * vdd
                upper = (t.slew_upper_rise if rising else t.slew_upper_fall) * vdd
                first, last = (lower, upper) if rising else (upper, lower)
                lines.append(f"meas tran {edge}_slew_{int(h)} trig {node} val={first:.6g} "
                             f"{sense}=1 targ {node} val={last:.6g} {sense}=1")
        for k, at in enumerate((start + window, stop)):
            lines.append(f"meas tran end{k}_{int(h)} find {node} at={at:.6g}")
    return lines


def deck(fanouts, header, netlist, ports, models, corner):
    rise_ramp, fall_ramp, start, window, stop = timing(header)
    vdd = header.vdd
    corners = [(0, 0), (start, 0), (start + rise_ramp, vdd), (start + window, vdd),
               (start + window + fall_ramp, 0)]
    text = " ".join(f"{time:.6g} {volts:.6g}" for time, volts in corners)
    return DECK.read_text().format(
        cell=CELL, corner=corner, models=models, section=header.process,
        netlist=Path(netlist).resolve(), temperature=header.temperature, vdd=vdd, input=text,
        chains=chain_netlist(fanouts, ports), step=f"{STEP:.6g}", stop=f"{stop:.6g}",
        measures="\n".join(measures(fanouts, header)))


# ==============================================================================
# Results
# ==============================================================================
def parse(text, fanouts, header, log_path):
    """Delays and slews (ns) of the measured stage; any missing value is an error."""
    found = {}
    for line in text.splitlines():
        if "failed" in line or "Error" in line:
            raise ChainError(f"ngspice reports {line.strip()!r}, see {log_path}")
        value = _VALUE.match(line)
        if value:
            try:
                found[value.group(1).lower()] = float(value.group(2))
            except ValueError:
                raise ChainError(f"{log_path}: unreadable result {line.strip()!r}") from None

    def need(name):
        if name not in found:
            raise ChainError(f"{log_path}: no value {name}")
        return found[name]

    vdd = header.vdd
    first_rises = MEASURED % 2 == 0
    delays = {"rise": [], "fall": []}
    for h in fanouts:
        for edge in delays:
            delays[edge].append(need(f"{edge}_{int(h)}") * 1e9)
        for k, high in enumerate((first_rises, not first_rises)):
            level = need(f"end{k}_{int(h)}")
            if abs(level - (vdd if high else 0.0)) > SETTLED * vdd:
                raise ChainError(f"fanout {h}: stage {MEASURED} sits at {level:.4g} V at the "
                                 f"end of window {k + 1}, not at {'vdd' if high else '0'}, "
                                 f"see {log_path}")
    # a table slew is the threshold-to-threshold time over the derate, as in measure.edge
    derate = header.thresholds.slew_derate
    slews = [need(f"{edge}_slew_{FANOUT}") * 1e9 / derate for edge in ("rise", "fall")]
    return delays, slews


def fit(fanouts, rise, fall, slews):
    """tau as the slope and p_inv as the intercept over tau of the mean stage delay."""
    h = np.asarray(fanouts, dtype=float)
    stage = (np.asarray(rise, dtype=float) + np.asarray(fall, dtype=float)) / 2
    if h.size != stage.size or np.unique(h).size < 2:
        raise ChainError(f"{h.size} fanouts and {stage.size} delays do not make a line")
    if list(h).count(FANOUT) != 1:
        raise ChainError(f"needs exactly one fanout of {FANOUT}")
    slope, intercept = np.polyfit(h, stage, 1)
    if not slope > 0:
        raise ChainError(f"fitted tau {slope} ns is not positive")
    return Figures(tau=float(slope), p_inv=float(intercept / slope),
                   fo4=float(stage[list(h).index(FANOUT)]), s_ref=float(sum(slews) / 2))


def run(fanouts, header, netlist, ports, models, corner, folder):
    """The chains of the stated fanouts in their own ngspice process, fitted."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / "chains.sp"
    deck_path.write_text(deck(fanouts, header, netlist, ports, models, corner))
    log_path = deck_path.with_suffix(".log")
    try:
        text = simulate(deck_path, log_path)
    except SecondError as error:
        raise ChainError(str(error)) from None
    delays, slews = parse(text, fanouts, header, log_path)
    return fit(fanouts, delays["rise"], delays["fall"], slews), delays


# ==============================================================================
# Comparison
# ==============================================================================
def compare(sweep, second):
    """The sweep's figures against the second simulation's, 2% each.

    The FO4 row holds the sweep's tau * (4 + p_inv) against the second
    simulation's own stage delay at fanout 4.
    """
    pairs = (("tau_ps", sweep.tau * 1e3, second.tau * 1e3),
             ("p_inv", sweep.p_inv, second.p_inv),
             ("fo4_ps", sweep.tau * (FANOUT + sweep.p_inv) * 1e3, second.fo4 * 1e3),
             ("s_ref_ps", sweep.s_ref * 1e3, second.s_ref * 1e3))
    rows = []
    for figure, own, other in pairs:
        error = 100 * (own / other - 1)
        rows.append({"figure": figure, "sweep": own, "second": other, "error_pct": error,
                     "bound_pct": BOUND_PCT, "pass": abs(error) <= BOUND_PCT})
    return rows


def main(argv=None):
    from . import store
    parser = argparse.ArgumentParser(prog="python -m cornereffort.chains")
    parser.add_argument("--corner", default="nominal")
    parser.add_argument("--netlist", default="extracted", choices=store.MODES)
    parser.add_argument("--reports", default="reports")
    arguments = parser.parse_args(argv)
    try:
        failures = check(arguments.corner, arguments.netlist, Path(arguments.reports))
    except (ValueError, RuntimeError, OSError) as error:
        print(f"chains: {error}", file=sys.stderr)
        return 1
    return 1 if failures else 0


def check(corner_name, mode, reports, root="."):
    """The sweep's tau.json of a corner against the second simulation; failures listed."""
    from . import corners, effort, kit, store
    from .rows import write_rows
    corner = corners.corner(corner_name, Path(root) / corners.TABLE)
    path = store.tau_path(root, mode, corner.name)
    content, = store.inputs([path], mode, corner.name, corner.header.file)
    sweep = effort.fit_tau(content)
    netlist = store.netlist_path(root, mode, CELL)
    folder = Path(root) / "build" / "run" / "second" / mode / corner.name / "chains"
    models = corners.models_path(Path(root) / corners.TABLE)
    second, _ = run(content["fanouts"], corner.header, netlist, kit.subckt_ports(netlist, CELL),
                    models, corner.name, folder)
    rows = compare(sweep, second)
    failures = []
    for row in rows:
        verdict = "pass" if row["pass"] else "FAIL"
        print(f"chains {verdict} {corner.name} {row['figure']}: sweep {row['sweep']:.4f}, "
              f"second simulation {row['second']:.4f} ({row['error_pct']:+.2f}%, "
              f"bound {BOUND_PCT:g}%)")
        if not row["pass"]:
            failures.append(f"chains {row['figure']}")
    suffix = corner.name if mode == "extracted" else f"{corner.name}_{mode}"
    head = {"run": content["record"]["run"], "corner": corner.name, "mode": mode}
    write_rows([{**head, **row} for row in rows], Path(reports) / f"chains_{suffix}.csv", digits=6)
    return failures


if __name__ == "__main__":
    sys.exit(main())
