"""Icarus runs of the control RTL around the real-number models of the bank, PFD, pump and filter."""

import csv
import math
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = ("rnm/kuslo_bank.sv", "rnm/kuslo_pfd.sv", "rnm/kuslo_pump.sv", "rnm/kuslo_filter.sv")
BENCH = "benches/logic_tb.sv"
TOP = "logic_tb"
CORNERS = ("typ", "slow", "fast")

# rows a band can hold in kuslo_bank (its POINTS parameter)
TABLE_POINTS = 64


class LogicError(RuntimeError):
    pass


def rtl_sources(root=ROOT):
    sources = sorted((Path(root) / "rtl").glob("*.sv"))
    if not any(path.name == "kuslo_ctrl.sv" for path in sources):
        raise LogicError(f"no rtl/kuslo_ctrl.sv under {root}")
    return sources


def compile_bench(folder, root=ROOT, name="logic_tb"):
    """Compiles the models, the RTL and the bench into folder/NAME.vvp."""
    root = Path(root)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [root / path for path in MODELS] + rtl_sources(root) + [root / BENCH]
    for path in sources:
        if not path.is_file():
            raise LogicError(f"{path} does not exist")
    target = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(target)] + [str(path) for path in sources]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"cannot run iverilog: {error}") from None
    if done.returncode != 0 or not target.is_file():
        raise LogicError(f"iverilog failed ({done.returncode}):\n{done.stdout}{done.stderr}")
    return target


def simulate(vvp, plusargs, folder):
    """Runs vvp and returns its output. The bench ends itself, so a run without $finish is a failure."""
    try:
        done = subprocess.run(["vvp", "-n", str(vvp), *plusargs], cwd=folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise LogicError(f"cannot run vvp: {error}") from None
    if done.returncode != 0:
        raise LogicError(f"vvp exited with {done.returncode}:\n{done.stdout[-2000:]}")
    if "$finish called" not in done.stdout:
        raise LogicError(f"the simulation did not reach $finish:\n{done.stdout[-2000:]}")
    return done.stdout


# bank tables
def read_bank_csv(path):
    """Rows (band, vctrl_v, frequency_ghz) of a tests/cases/bank_*.csv, comment lines skipped."""
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"no bank table {path}")
    with open(path, newline="") as handle:
        lines = [line for line in handle if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines)
    missing = {"band", "vctrl_v", "frequency_ghz"} - set(reader.fieldnames or [])
    if missing:
        raise LogicError(f"{path}: no column {', '.join(sorted(missing))}")
    rows = []
    for row in reader:
        try:
            rows.append((int(row["band"]), float(row["vctrl_v"]), float(row["frequency_ghz"])))
        except (TypeError, ValueError):
            raise LogicError(f"{path}: not a number in {row}") from None
    return rows


def write_table(rows, path):
    """Writes bank rows as the plain text that kuslo_bank.load reads, after checking them."""
    rows = list(rows)
    per_band = {}
    for row in rows:
        if len(row) != 3:
            raise LogicError(f"bank row {row!r} is not (band, vctrl_v, frequency_ghz)")
        band, vctrl, frequency = row
        if int(band) != band or not 0 <= band <= 15:
            raise LogicError(f"bank row {row!r}: band out of range")
        if not (math.isfinite(vctrl) and math.isfinite(frequency)) or frequency <= 0:
            raise LogicError(f"bank row {row!r}: not a finite frequency and control voltage")
        per_band[int(band)] = per_band.get(int(band), 0) + 1
    absent = sorted(set(range(16)) - set(per_band))
    if absent:
        raise LogicError(f"bank table has no rows for bands {absent}")
    crowded = [band for band, count in per_band.items() if count > TABLE_POINTS]
    if crowded:
        raise LogicError(f"bands {crowded} have more than {TABLE_POINTS} rows")
    lines = [str(len(rows))] + [f"{int(b)} {v:.6f} {f:.9f}" for b, v, f in sorted(rows)]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def bench_tables(folder, root=ROOT):
    """Plain tables of the three corners from tests/cases, as plusargs of the bench."""
    plusargs = []
    for corner in CORNERS:
        rows = read_bank_csv(Path(root) / "tests" / "cases" / f"bank_{corner}.csv")
        table = write_table(rows, Path(folder) / f"bank_{corner}.txt")
        plusargs.append(f"+table_{corner}={table.resolve()}")
    return plusargs


# bench output
BEGIN = re.compile(r"^scenario (\d+) begin: (.+)$")
END = re.compile(r"^scenario (\d+) end: failures (\d+)$")
DONE = re.compile(r"^logic bench done: failures (\d+) scenarios (\d+)$")
FIGURE = re.compile(r"^figure (\w+) (\S+)$")
FIGURES = ("kept_excess_mhz", "lock_time_max_us")
CHECK = re.compile(r"^check failed: ")
ASSERTION = re.compile(r"^ERROR: ")
QUIET = (re.compile(r"^  \S"), re.compile(r"^\s+Time: "), re.compile(r"\$finish called at "))


def parse_bench(text):
    """Failures, scenarios and figures of a logic bench log. Assertion errors of the models count as
    failures of the scenario that was running, and any line out of place is an error."""
    scenarios = []
    figures = {}
    current = None
    outside = 0
    done = None
    for number, line in enumerate(text.splitlines(), start=1):
        begin, end, summary = BEGIN.match(line), END.match(line), DONE.match(line)
        if begin:
            if current is not None:
                raise LogicError(f"line {number}: scenario {begin.group(1)} begins inside scenario {current['number']}")
            current = {"number": int(begin.group(1)), "name": begin.group(2), "checks": 0, "assertions": 0}
        elif end:
            if current is None or int(end.group(1)) != current["number"]:
                raise LogicError(f"line {number}: end of scenario {end.group(1)} without its beginning")
            if int(end.group(2)) != current["checks"]:
                raise LogicError(f"line {number}: scenario {current['number']} reports {end.group(2)} failures "
                                 f"but printed {current['checks']}")
            current["failures"] = current["checks"] + current["assertions"]
            scenarios.append(current)
            current = None
        elif summary:
            if done is not None or current is not None:
                raise LogicError(f"line {number}: summary out of place")
            done = (int(summary.group(1)), int(summary.group(2)))
        elif FIGURE.match(line):
            name, value = FIGURE.match(line).groups()
            if current is not None or name in figures:
                raise LogicError(f"line {number}: figure {name} out of place")
            try:
                figures[name] = float(value)
            except ValueError:
                raise LogicError(f"line {number}: figure {name} = {value!r} is not a number") from None
            if not math.isfinite(figures[name]):
                raise LogicError(f"line {number}: figure {name} is {value}")
        elif CHECK.match(line):
            if current is None:
                raise LogicError(f"line {number}: failed check outside a scenario")
            current["checks"] += 1
        elif ASSERTION.match(line):
            if current is None:
                outside += 1
            else:
                current["assertions"] += 1
        elif not any(pattern.search(line) for pattern in QUIET):
            raise LogicError(f"line {number}: cannot read {line!r}")

    if current is not None:
        raise LogicError(f"scenario {current['number']} never ended")
    if done is None:
        raise LogicError("no summary line; the bench did not finish its scenarios")
    numbers = [scenario["number"] for scenario in scenarios]
    if len(set(numbers)) != len(numbers):
        raise LogicError(f"scenario numbers repeat: {numbers}")
    checks = sum(scenario["checks"] for scenario in scenarios)
    if done != (checks, len(scenarios)):
        raise LogicError(f"summary says {done[0]} failures in {done[1]} scenarios, "
                         f"the log holds {checks} in {len(scenarios)}")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise LogicError(f"the bench printed no {', '.join(missing)}")
    failures = sum(scenario["failures"] for scenario in scenarios) + outside
    return {"failures": failures, "scenarios": len(scenarios), "outside": outside, "results": scenarios,
            "figures": figures}


COLD = re.compile(r"^cold start: lock_time_us (\S+) band (\d+) locked ([01]) cal_fail ([01])$", re.MULTILINE)


def parse_cold_start(text):
    found = COLD.findall(text)
    if len(found) != 1:
        raise LogicError(f"expected one cold start result, found {len(found)}:\n{text[-2000:]}")
    assertions = [line for line in text.splitlines() if ASSERTION.match(line)]
    if assertions:
        raise LogicError("model assertions failed in the cold start:\n" + "\n".join(assertions[:10]))
    lock_time, band, locked, cal_fail = found[0]
    try:
        lock_time = float(lock_time)
    except ValueError:
        raise LogicError(f"lock time {lock_time!r} is not a number") from None
    locked = locked == "1"
    if locked and not lock_time > 0:
        raise LogicError(f"locked with a lock time of {lock_time} us")
    return {"lock_time_us": lock_time if locked else None, "band": int(band), "locked": locked,
            "cal_fail": cal_fail == "1"}


def _positive(mapping, key, what):
    try:
        value = float(mapping[key])
    except KeyError:
        raise LogicError(f"{what} has no {key}") from None
    except (TypeError, ValueError):
        raise LogicError(f"{what} {key} = {mapping[key]!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise LogicError(f"{what} {key} = {value} must be positive")
    return value


def cold_start(bank_rows, pump, loop_filter, vdd, folder):
    """One cold start of the RTL around the models, from reset release to locked or cal_fail.

    bank_rows: (band, vctrl_v, frequency_ghz) of one corner; pump: icp_up_a, icp_dn_a, reset_pulse_s;
    loop_filter: r_ohm, c1_f, c2_f, preset_tau_s. Returns lock_time_us (None without lock), band,
    locked and cal_fail.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = write_table(bank_rows, folder / "cold_start_table.txt")
    vdd = _positive({"vdd": vdd}, "vdd", "supply")
    plusargs = [
        "+cold",
        f"+table={table.resolve()}",
        f"+vdd={vdd:.6e}",
        f"+icp_up_a={_positive(pump, 'icp_up_a', 'pump'):.6e}",
        f"+icp_dn_a={_positive(pump, 'icp_dn_a', 'pump'):.6e}",
        f"+reset_pulse_ns={1e9 * _positive(pump, 'reset_pulse_s', 'pump'):.6e}",
        f"+r_ohm={_positive(loop_filter, 'r_ohm', 'loop filter'):.6e}",
        f"+c1_f={_positive(loop_filter, 'c1_f', 'loop filter'):.6e}",
        f"+c2_f={_positive(loop_filter, 'c2_f', 'loop filter'):.6e}",
        f"+preset_tau_ns={1e9 * _positive(loop_filter, 'preset_tau_s', 'loop filter'):.6e}",
    ]
    vvp = compile_bench(folder, name="cold_start")
    text = simulate(vvp, plusargs, folder)
    (folder / "cold_start.log").write_text(text)
    return parse_cold_start(text)
