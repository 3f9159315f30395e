"""Runs kept outside CI: the crossing corners, the mismatch seeds at one corner, and the supply
sweep of both power settings."""

import argparse
import os
import re
import subprocess
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CROSSINGS = "benches/crossings.toml"
CONFIG = "signoff/hunt_switch.toml"
RUN_TIMEOUT_S = 3600

# the shortest bench of each block, and the whole circuit's idle and power-down
CROSSING_BENCHES = ("pa", "loop", "startup", "cm", "balun", "idle", "pd")

FIGURES = re.compile(r"^(\w+) (\S+)((?: \w+=\S+)*): (.+)$")
PAIR = re.compile(r"(\w+)=(\S+?)(?:,|$)")
ROW = re.compile(r"^row (\w+), (met|missed|measured)[^:]*: ([^(]+?) \(.*?\) "
                 r"at (\S+(?: \w+=[^\s;]+)*(?: sample \d+)?)")


class SweepError(RuntimeError):
    pass


@dataclass
class Run:
    bench: str
    corner: str
    command: list
    returncode: int | None = None
    figures: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)  # (row, status, value, where)
    unread: list = field(default_factory=list)  # row lines that ROW does not match
    tail: str = ""
    at: dict = field(default_factory=dict)  # parameters set by --at, as numbers
    folder: str = ""  # under --out; bench-corner unless given

    @property
    def failed(self):
        # signoff sim also exits 1 on a missed row, so a missed row alone does not fail a run
        return self.returncode is None or not self.figures or bool(self.unread)


def parse(text, run):
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("row "):
            row = ROW.match(line)
            if row:
                run.rows.append(row.groups())
            else:
                run.unread.append(line)
            continue
        match = FIGURES.match(line)
        if match and match.group(1) == run.bench and match.group(2) == run.corner \
                and printed_at(match.group(3)) == run.at:
            run.figures = dict(PAIR.findall(match.group(4)))
    run.tail = "\n".join(text.strip().splitlines()[-6:])
    return run


def printed_at(text):
    """Parameters that signoff sim prints after the corner (lp=1.0 vdd=1.62), as numbers."""
    found = {}
    for name, value in (pair.split("=", 1) for pair in text.split()):
        try:
            found[name] = float(value)
        except ValueError:
            found[name] = value
    return found


def simulate(run, out):
    folder = Path(out) / (run.folder or f"{run.bench}-{run.corner}")
    command = run.command + ["--out", str(folder)]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                              timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        run.returncode, run.tail = None, f"timed out after {RUN_TIMEOUT_S} s"
        return run
    run.returncode = done.returncode
    return parse(done.stdout + done.stderr, run)


def run_all(runs, out, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda run: simulate(run, out), runs))


# CROSSINGS

def crossing_corners(path=ROOT / CROSSINGS):
    config = tomllib.loads(path.read_text())
    corners = config.get("corner", [])
    if not corners:
        raise SweepError(f"{path}: no [[corner]] entries")
    limits = tomllib.loads((ROOT / "signoff/hunt_switch.limits.toml").read_text())
    slow_cold = [c for c in limits.get("corner", []) if c["name"] == "slow_cold"]
    if not slow_cold:
        raise SweepError("signoff/hunt_switch.limits.toml has no slow_cold corner")
    return slow_cold + corners


def corner_bound_rows():
    """Rows held at named corners alone, or stretch rows, which a crossing does not judge."""
    names = set()
    for path in ("signoff/hunt_switch.limits.toml", CONFIG):
        for spec in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            if "corners" in spec or spec.get("stretch"):
                names.add(spec["name"])
    return names


def netlists():
    """Which blocks the configuration simulates from their extracted layout."""
    cells = tomllib.loads((ROOT / CONFIG).read_text()).get("cell", [])
    drawn = sorted(cell["name"] for cell in cells if cell.get("layout"))
    generated = [name for name in block_names() if name not in drawn and generated_from(name)]
    place = "its layout" if len(drawn) == 1 else "their layouts"
    kinds = [f"{' and '.join(drawn)} extracted from {place}"] if drawn else []
    kinds += [f"{name} as the netlist generated from its drawn geometry" for name in generated]
    if not kinds:
        return "every block as its schematic"
    return ", ".join(kinds) + " and the other blocks as schematics"


# NETLISTS

GENERATED = re.compile(r"generated from (?:the|its) drawn geometry by `([^`]+)`")


def block_names():
    return tomllib.loads((ROOT / CONFIG).read_text()).get("library", {}).get("cells", [])


def generated_from(name):
    """The command that generates a block's netlist from its drawn geometry, or None."""
    path = ROOT / "cells" / f"{name}.spice"
    if not path.is_file():
        return None
    head = "\n".join(line for line in path.read_text().splitlines()[:5] if line.startswith("*"))
    match = GENERATED.search(head.replace("\n* ", " "))
    return match.group(1) if match else None


def last_commit(*paths):
    """The last commit that changed any of the paths, marked when the working copy differs."""
    try:
        commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", *paths], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", *paths],
                               cwd=ROOT).returncode
    except (OSError, subprocess.CalledProcessError):
        return "commit unknown"
    if not commit:
        return "not committed"
    return f"{commit}, with uncommitted changes" if dirty else commit


def netlist_table():
    """One line a block: the netlist simulated, what it comes from, and its last commit."""
    cells = {cell["name"]: cell for cell in
             tomllib.loads((ROOT / CONFIG).read_text()).get("cell", [])}
    lines = ["| Block | Netlist simulated | Last commit |", "|---|---|---|"]
    for name in block_names():
        schematic = f"cells/{name}.spice"
        layout = cells.get(name, {}).get("layout")
        command = generated_from(name)
        if layout:
            parasitics = cells[name].get("parasitics", "")
            kind = f"extracted from `{layout}`"
            kind += " (capacitance only)" if parasitics == "c" else ""
            kind += f", drawn from `{schematic}`"
            if (ROOT / "layout" / f"{name}.py").is_file():
                kind += f" by `layout/{name}.py`"
        elif command:
            kind = f"`{schematic}`, generated from the drawn geometry by `{command}`"
        else:
            kind = f"`{schematic}`, schematic"
        sources = [schematic] + ([f"layout/{name}.py"] if layout and
                                 (ROOT / "layout" / f"{name}.py").is_file() else [])
        lines.append(f"| {name} | {kind} | {last_commit(*sources)} |")
    return lines


def netlist_lines(before):
    """The netlist table taken at a run's start, with a sentence if the netlists changed since."""
    after = netlist_table()
    if after == before:
        return before
    return before + ["", "The netlists changed while the runs were going; the table gives them "
                     "at the start."]


def describe(corner):
    passives = corner.get("res", "nominal")
    return (f"{corner['process']}, {corner['vdd']:.2f} V, {corner['temp']} C, "
            f"passives {passives}")


def crossings_report(corners, runs, jobs, skipped=frozenset(), minutes=None, netlist=None):
    lines = [
        "# Crossing runs",
        "",
        "Generated by `make crossings` (hunt_switch/sweeps.py), which runs each block's shortest",
        f"bench once at every crossing corner of `{CROSSINGS}`, one bench and one corner a",
        f"worker ({jobs} at once), on the netlists that `{CONFIG}` simulates ({netlists()}),",
        "without mismatch" + (f", in {minutes:.0f} minutes." if minutes is not None else "."),
        "A row marked missed is judged against the specification's limit at that crossing. Rows",
        "held at named corners alone and stretch rows are not judged here.",
        "",
        *(netlist or netlist_table()),
        "",
        "| Crossing | Process, supply, temperature, passives |",
        "|---|---|",
    ]
    lines += [f"| {c['name']} | {describe(c)} |" for c in corners]
    for bench in CROSSING_BENCHES:
        lines += ["", f"## {bench}", "", "| Crossing | Figures | Rows missed | Run |",
                  "|---|---|---|---|"]
        for run in (r for r in runs if r.bench == bench):
            command = "`" + " ".join(run.command) + "`"
            if run.failed:
                tail = run.tail if not run.unread else "unreadable " + " / ".join(run.unread)
                tail = tail.replace("\n", " / ").replace("|", "\\|")
                lines.append(f"| {run.corner} | failed (exit {run.returncode}): {tail} | | "
                             f"{command} |")
                continue
            figures = ", ".join(f"{k} {v}" for k, v in run.figures.items())
            missed = ", ".join(f"{name} {value}" for name, status, value, _ in run.rows
                               if status == "missed" and name not in skipped) or "none"
            lines.append(f"| {run.corner} | {figures} | {missed} | {command} |")
    return "\n".join(lines) + "\n"


def crossings(args):
    corners = crossing_corners()
    runs = [Run(bench, corner["name"],
                ["signoff", "sim", CROSSINGS, bench, "--corner", corner["name"],
                 "--samples", "0", "-j", "1"])
            for bench in CROSSING_BENCHES for corner in corners]
    netlist, start = netlist_table(), time.monotonic()
    runs = run_all(runs, args.out, args.jobs)
    minutes = (time.monotonic() - start) / 60
    skipped = corner_bound_rows()
    Path(args.doc).write_text(crossings_report(corners, runs, args.jobs, skipped, minutes,
                                               netlist_lines(netlist)))
    failed = [f"{r.bench} at {r.corner}" + "".join(f"; unreadable {line}" for line in r.unread)
              for r in runs if r.failed]
    missed = [f"{r.bench} at {r.corner}: {name} {value}" for r in runs
              for name, status, value, _ in r.rows if status == "missed" and name not in skipped]
    print(f"crossings: {len(runs)} runs, {len(failed)} failed, {len(missed)} rows missed, "
          f"{minutes:.1f} minutes; written to {args.doc}")
    for item in failed + missed:
        print(f"  {item}")
    return 1 if failed else 0


# MISMATCH SEEDS

PRINTED = re.compile(r"^(\w+) = (\S+)$", re.M)


def sample_figures(folder):
    """Figures of one run: its post script's, or else its deck's, or None if neither printed any."""
    for log in (folder / "post.log", folder / "run.log"):
        if log.is_file():
            return dict(PRINTED.findall(log.read_text(errors="replace"))) or None
    return None


def row_specs():
    """Every row of the specification and of the configuration, by name."""
    specs = {}
    for path in ("signoff/hunt_switch.limits.toml", CONFIG):
        for spec in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            specs[spec["name"]] = spec
    return specs


def margin(spec, value):
    """How far a figure lies inside its row's limits, negative outside; None with no limit."""
    margins = ([value - spec["min"]] if "min" in spec else []) + \
        ([spec["max"] - value] if "max" in spec else [])
    return min(margins) if margins else None


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g} {unit}".strip()
    if "min" in spec:
        return f"at least {spec['min']:g} {unit}".strip()
    if "max" in spec:
        return f"at most {spec['max']:g} {unit}".strip()
    return "none"


def number(text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        return None
    return value if value == value else None


def worst_seed(spec, folders):
    """(sample, value) of the seed nearest to or farthest past the row's limit: the lowest for a
    lower limit, the highest for an upper one. An unreadable figure is the worst. None if no seed
    printed the figure or the row has no limit."""
    key = spec["figure"].split(".", 1)[1]
    seeds = [(sample, figures[key]) for sample, figures in folders if figures and key in figures]
    if not seeds or margin(spec, 0.0) is None:
        return None
    unread = [(sample, text) for sample, text in seeds if number(text) is None]
    if unread:
        return unread[0]
    return min(seeds, key=lambda seed: margin(spec, number(seed[1])))


def seed_row(name, status, value, spec, folders, nominal):
    """Cells of one row: limit, worst over the seeds, its sample, nominal figure, status."""
    if spec is None:
        return ["unknown", f"not judged: {name} is not a row of the specification", "", value,
                "not judged"]
    unit = spec.get("unit", "")
    key = spec["figure"].split(".", 1)[1]
    nominal_text = f"{nominal} {unit} (nominal)".strip() if nominal is not None else "none printed"
    worst = worst_seed(spec, folders)
    if worst is None:
        reason = "no limit" if margin(spec, 0.0) is None else f"no seed printed {key}"
        return [limit_text(spec), f"not judged: {reason}", "", nominal_text, "not judged"]
    sample, text = worst
    if number(text) is None:
        return [limit_text(spec), f"{key} = {text}", str(sample), nominal_text,
                f"missed: sample {sample} printed no number"]
    absent = [str(seed) for seed, figures in folders if not figures or key not in figures]
    misses = []
    if margin(spec, number(text)) < 0:
        misses.append(f"sample {sample}")
    if nominal is not None and number(nominal) is not None and margin(spec, number(nominal)) < 0:
        misses.append("nominal")
    if status == "missed" and not misses:
        misses.append("as signoff judged it")
    verdict = "missed by " + " and ".join(misses) if misses else "met"
    if absent and not misses:
        verdict = f"not judged: sample {', '.join(absent)} printed no {key}"
    return [limit_text(spec), f"{text} {unit}".strip(), str(sample), nominal_text, verdict]


def judge_rows(run, folders, specs, skipped=frozenset()):
    """(row, cells) for every row of the run that is judged here."""
    judged = []
    for name, status, value, _ in run.rows:
        if name in skipped:
            continue
        spec = specs.get(name)
        nominal = run.figures.get(spec["figure"].split(".", 1)[1]) if spec else None
        judged.append((name, seed_row(name, status, value, spec, folders, nominal)))
    return judged


def seeds_report(run, folders, corner, skipped=frozenset(), specs=None, minutes=None,
                 netlist=None):
    specs = row_specs() if specs is None else specs
    took = f", in {minutes:.0f} minutes" if minutes is not None else ""
    lines = [
        f"# Mismatch seeds at {corner}",
        "",
        f"Generated by `make seeds` (hunt_switch/sweeps.py): the {run.bench} bench at {corner} with",
        "the fixed mismatch seeds of its sampled rows, on the netlists that",
        f"`{CONFIG}` simulates ({netlists()}), run as `{' '.join(run.command)}`{took}.",
        "",
        *(netlist or netlist_table()),
        "",
    ]
    if run.returncode is None or not folders:
        lines += ["The run did not finish:", "", "```", run.tail, "```"]
        return "\n".join(lines) + "\n"
    if run.unread:
        lines += ["Row lines that could not be read:", "", "```", *run.unread, "```", ""]
    keys = ["pout_dbm", "pae_pct", "h2_dbc", "mim_peak_v", "duty_pct", "duty_n_pct", "skew_ps"]
    lines += ["| Sample | " + " | ".join(keys) + " |", "|---" * (len(keys) + 1) + "|"]
    for sample, figures in folders:
        if figures is None:
            lines.append(f"| {sample} | no figures: the run or its measurement failed |" + " |" * (len(keys) - 1))
        else:
            lines.append(f"| {sample} | " + " | ".join(figures.get(k, "none") for k in keys) + " |")
    judged = judge_rows(run, folders, specs, skipped)
    lines += ["", f"Each row's worst is taken over the {len(folders)} seeds: the lowest seed for a "
              "row with a lower limit",
              "and the highest for one with an upper limit. The nominal figure is the run at "
              f"{corner} without",
              "mismatch. A row is met when both the worst seed and the nominal run hold its limit. "
              "Rows held",
              "at named corners alone and stretch rows are not judged here.", "",
              "| Row | Limit | Worst of the seeds | Sample | Nominal | Status |",
              "|---|---|---|---|---|---|"]
    lines += [f"| {name} | " + " | ".join(cells) + " |" for name, cells in judged]
    missed = [f"{name} ({cells[-1]})" for name, cells in judged if cells[-1] != "met"]
    lines += ["", "Every row holds its limit over the seeds and at nominal." if not missed else
              "Rows not met: " + "; ".join(missed) + "."]
    return "\n".join(lines) + "\n"


def seeds(args):
    run = Run(args.bench, args.corner, ["signoff", "sim", CONFIG, args.bench, "--corner",
                                         args.corner, "-j", str(args.jobs)])
    netlist, start = netlist_table(), time.monotonic()
    run = simulate(run, args.out)
    minutes = (time.monotonic() - start) / 60
    base = Path(args.out) / f"{run.bench}-{run.corner}" / "spec" / run.bench
    pattern = re.compile(rf"{re.escape(run.corner)}_sample_(\d+)$")
    folders = sorted((int(m.group(1)), sample_figures(path)) for path in base.glob("*")
                     if (m := pattern.match(path.name)))
    skipped = corner_bound_rows()
    specs = row_specs()
    Path(args.doc).write_text(seeds_report(run, folders, args.corner, skipped, specs, minutes,
                                           netlist_lines(netlist)))
    silent = [sample for sample, figures in folders if figures is None]
    judged = judge_rows(run, folders, specs, skipped) if folders else []
    unjudged = [name for name, cells in judged if cells[-1].startswith("not judged")
                and cells[1] != "not judged: no limit"]
    print(f"seeds: {len(folders)} samples, {len(silent)} without figures, {minutes:.1f} minutes; "
          f"written to {args.doc}")
    for name, (limit, worst, sample, nominal, verdict) in judged:
        where = f" at sample {sample}" if sample else ""
        print(f"  row {name} ({limit}): {verdict}; worst {worst}{where}, {nominal}")
    for sample in silent:
        print(f"  sample {sample}: no figures")
    for line in run.unread:
        print(f"  unreadable: {line}")
    failed = run.returncode is None or not folders or silent or run.unread or unjudged
    return 1 if failed else 0


# SUPPLY

SUPPLIES = (1.62, 1.71, 1.80, 1.89, 1.98)  # the specification's supply range, V
SETTINGS = {0: "high setting (LP low)", 1: "lower setting (LP high)"}
SUPPLY_CORNER = "tt"
SUPPLY_KEYS = {"pout_dbm": 2, "pae_pct": 1, "pdc_mw": 1, "idd_ma": 2, "h2_dbc": 1,
               "mim_peak_v": 2}  # figure -> decimals in the record
SUPPLY_GENERATOR = "python3 -m hunt_switch.sweeps supply"  # PNG Software field


def supply_runs(supplies=SUPPLIES, settings=tuple(SETTINGS)):
    runs = []
    for lp in settings:
        for vdd in supplies:
            command = ["signoff", "sim", CONFIG, "pa", "--corner", SUPPLY_CORNER, "--samples", "0",
                       "--at", f"vdd={vdd:.2f}", "--at", f"lp={lp}", "-j", "1"]
            runs.append(Run("pa", SUPPLY_CORNER, command, at={"lp": float(lp), "vdd": vdd},
                            folder=f"pa-{SUPPLY_CORNER}-lp{lp}-{vdd:.2f}"))
    return runs


def supply_points(runs):
    """{lp: [(vdd, figures or None)]} in rising supply, None for a failed run."""
    points = {}
    for run in runs:
        lp = int(run.at["lp"])
        points.setdefault(lp, []).append((run.at["vdd"], None if run.failed else run.figures))
    return {lp: sorted(found, key=lambda point: point[0]) for lp, found in points.items()}


def plot_supply(points, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from hunt_switch.datasheet import PLOT_DPI, PLOT_SIZE, save

    fig, (power, pae) = plt.subplots(1, 2, figsize=PLOT_SIZE, dpi=PLOT_DPI)
    for lp, found in sorted(points.items()):
        measured = [(vdd, figures) for vdd, figures in found if figures]
        vdd = [point for point, _ in measured]
        style = {"marker": "o", "color": f"C{lp}", "label": SETTINGS.get(lp, f"LP = {lp}")}
        power.plot(vdd, [number(figures.get("pout_dbm")) for _, figures in measured], **style)
        pae.plot(vdd, [number(figures.get("pae_pct")) for _, figures in measured], **style)
    power.set(xlabel="VDD (V)", ylabel="output power (dBm)")
    pae.set(xlabel="VDD (V)", ylabel="PAE (%)")
    for axes in (power, pae):
        axes.grid(alpha=0.3)
    power.legend(fontsize=8, title=f"pa at {SUPPLY_CORNER}", title_fontsize=8)
    save(fig, path, SUPPLY_GENERATOR)


def supply_report(points, runs, jobs, plot, minutes=None, netlist=None):
    took = f" in {minutes:.0f} minutes" if minutes is not None else ""
    intro = (f"Generated by `{SUPPLY_GENERATOR} --jobs {jobs}` (hunt_switch/sweeps.py), which runs "
             f"the pa bench at {SUPPLY_CORNER} once for each supply and each setting, {jobs} runs "
             f"at once{took}. The runs simulate the netlists of `{CONFIG}`, so every figure "
             f"below comes from {netlists()}. The supply of the {SUPPLY_CORNER} corner is "
             "replaced by the one "
             "given with `--at vdd`, and LP is set with `--at lp`. Rows are not judged here, "
             "because the sign-off judges each row at its own corners' supply.")
    lines = ["# Output power and PAE against supply", "", *textwrap.wrap(intro, 100), "",
             *(netlist or netlist_table()), ""]
    header = ["VDD (V)", "Pout (dBm)", "PAE (%)", "Supply power (mW)", "Supply current (mA)",
              "H2 (dBc)", "Largest MIM voltage (V)"]
    for lp, found in sorted(points.items()):
        title = SETTINGS.get(lp, f"setting with LP = {lp}")
        lines += [f"## {title[0].upper()}{title[1:]}", "",
                  "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
        for vdd, figures in found:
            if figures is None:
                lines.append(f"| {vdd:.2f} | run failed |" + " |" * (len(header) - 2))
            else:
                lines.append(f"| {vdd:.2f} | " + " | ".join(
                    rounded(figures.get(key), places) for key, places in SUPPLY_KEYS.items())
                    + " |")
        lines.append("")
    failed = [run for run in runs if run.failed]
    if failed:
        lines += ["Runs that gave no figures:", ""]
        for run in failed:
            tail = run.tail if not run.unread else "unreadable " + " / ".join(run.unread)
            lines.append(f"- `{' '.join(run.command)}` (exit {run.returncode}): "
                         + tail.replace("\n", " / "))
        lines.append("")
    lines += ["Each point is one run of", "", "```",
              f"signoff sim {CONFIG} pa --corner {SUPPLY_CORNER} --samples 0 --at vdd=V --at lp=L "
              "-j 1", "```", "",
              f"with V from {SUPPLIES[0]:.2f} to {SUPPLIES[-1]:.2f} V and L 0 or 1.", "",
              f"![Output power and PAE against supply]({plot})"]
    return "\n".join(lines) + "\n"


def rounded(text, places):
    value = number(text)
    return "none" if value is None else f"{value:.{places}f}"


def supply(args):
    runs = supply_runs()
    netlist, start = netlist_table(), time.monotonic()
    runs = run_all(runs, args.out, args.jobs)
    minutes = (time.monotonic() - start) / 60
    points = supply_points(runs)
    plot, doc = Path(args.plot), Path(args.doc)
    plot.parent.mkdir(parents=True, exist_ok=True)
    plot_supply(points, plot)
    link = Path(os.path.relpath(plot.resolve(), doc.resolve().parent)).as_posix()
    doc.write_text(supply_report(points, runs, args.jobs, link, minutes, netlist_lines(netlist)))
    failed = [run for run in runs if run.failed]
    print(f"supply: {len(runs)} runs, {len(failed)} failed, {minutes:.1f} minutes; written to "
          f"{args.doc} and {args.plot}")
    for lp, found in sorted(points.items()):
        for vdd, figures in found:
            text = ", ".join(f"{key} {figures.get(key, 'none')}" for key in SUPPLY_KEYS) \
                if figures else "failed"
            print(f"  lp={lp} vdd={vdd:.2f}: {text}")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="sweep", required=True)
    cross = sub.add_parser("crossings")
    cross.add_argument("--jobs", type=int, default=4)
    cross.add_argument("--out", default="build/crossings")
    cross.add_argument("--doc", default="doc/crossings.md")
    seed = sub.add_parser("seeds")
    seed.add_argument("--corner", default="slow_cold")
    seed.add_argument("--bench", default="pa")
    seed.add_argument("--jobs", type=int, default=4)
    seed.add_argument("--out", default="build/seeds")
    seed.add_argument("--doc", default="doc/mismatch-slow-cold.md")
    rails = sub.add_parser("supply")
    rails.add_argument("--jobs", type=int, default=3)
    rails.add_argument("--out", default="build/supply")
    rails.add_argument("--doc", default="doc/supply.md")
    rails.add_argument("--plot", default="doc/plots/supply.png")
    args = parser.parse_args(argv)
    sweeps = {"crossings": crossings, "seeds": seeds, "supply": supply}
    try:
        return sweeps[args.sweep](args)
    except SweepError as err:
        print(f"sweeps: {err}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
