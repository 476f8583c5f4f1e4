"""Shared plumbing of the whole-circuit command benches: run folder, decks, ngspice, figures."""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.spice_data import read_wrdata  # noqa: E402
DECKS = ROOT / "benches" / "decks"

# Hierarchy above the leaf cells that signoff writes into $SIGNOFF_NETLIST.
UPPER_LEVELS = ["driver28_core", "driver28"]

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                   r"interrupted due to error|Unable to open input file|no such vector|could not find a valid modelname", re.M)


class BenchError(RuntimeError):
    pass


class Run:
    """One run of a command bench at one corner, in the folder signoff gives it."""

    def __init__(self, name):
        self.name = name
        self.started = time.monotonic()
        try:
            self.dir = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.iref = float(os.environ["SIGNOFF_IREF"])
        except KeyError as missing:
            raise BenchError(f"{name}: {missing} is not set; run the bench through signoff") from None
        self.seed = os.environ.get("SIGNOFF_SEED") or ""
        self.neut = float(os.environ.get("SIGNOFF_NEUT") or 1.0)
        self.dir.mkdir(parents=True, exist_ok=True)
        self._write_levels()
        self._link_logic()

    def _write_levels(self):
        cells = self.netlist.read_text()
        lines = []
        for level in UPPER_LEVELS:
            if not re.search(rf"(?im)^\.subckt\s+{level}\s", cells):
                lines.append(f'.include "{ROOT / "circuits" / (level + ".spice")}"')
        (self.dir / "levels.spice").write_text("\n".join(lines) + "\n")

    def _link_logic(self):
        # ngspice lower-cases the path in sim_args, so the image gets a lower-case link here
        image = ROOT / "build" / "rtl" / "calibration_sar_cosim.vvp"
        if not image.is_file():
            raise BenchError(f"{name_of(image)} is missing; run 'make rtl' first")
        link = self.dir / "sar.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(image)

    def deck(self, template, stem, **values):
        """Fill a deck template from benches/decks and run it; returns the log text."""
        text = (DECKS / template).read_text()
        for key, value in values.items():
            text = text.replace(f"@{key}@", str(value))
        if left := re.findall(r"@\w+@", text):
            raise BenchError(f"{template}: unfilled {sorted(set(left))}")
        deck = self.dir / f"{stem}.sp"
        log = self.dir / f"{stem}.log"
        deck.write_text(text)
        started = time.monotonic()
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.dir, stdout=out, stderr=subprocess.STDOUT)
        self.seconds = getattr(self, "seconds", {}) | {stem: time.monotonic() - started}
        text = log.read_text(errors="replace")
        errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
        if done.returncode != 0 or errors:
            detail = errors[0] if errors else f"exit code {done.returncode}"
            raise BenchError(f"{self.name} at {self.corner}: ngspice {stem}: {detail} (see {log})")
        return text

    def data(self, name):
        """A wrdata file of the run folder as (scale, {vector name: values})."""
        try:
            _, scale, vectors = read_wrdata(self.dir / name)
        except MeasureError as error:
            raise BenchError(f"{self.name} at {self.corner}: {error}") from None
        return scale, vectors

    def elapsed(self):
        return time.monotonic() - self.started


def name_of(path):
    return os.path.relpath(path, ROOT)


def figure(name, value):
    if value is None or not math.isfinite(value):
        raise BenchError(f"figure {name} is {value}")
    print(f"{name} = {value:.6g}")


def main(body):
    """Run a bench body; any failure exits non-zero with one line on stderr."""
    try:
        body()
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)


def calibrate(bench):
    """Start-up transient without the tone; returns the calibrated code."""
    bench.deck("calibrate.sp", "calibrate", VTONE="0", TTONE="1", TSTEP="100p", TSTOP="720n", TMAX="1n")
    time, logic = bench.data("logic.txt")
    code, enabled, done = logic_state(logic, len(time) - 1, bench.vdd)
    if not done or enabled:
        raise BenchError(f"{bench.name} at {bench.corner}: calibration did not finish (done={done}, compare_enable={enabled})")
    return code


def logic_state(logic, index, vdd):
    """(code, compare_enable, done) from the logic pins at one sample."""
    high = {name: values[index] > vdd / 2 for name, values in logic.items()}
    code = sum(high[f"v(code{bit})"] << bit for bit in range(5))
    return code, high["v(compare_enable)"], high["v(done)"]


def code_sources(code, vdd):
    """DC sources that hold the DAC pins at a code, with the search cells as after calibration."""
    lines = [f"vcode{bit} code{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(5)]
    return "\n".join(lines + ["vce compare_enable 0 0"])


NEUTRALIZATION = re.compile(r"(?im)^(XN(\d)a\w*)\s+\S+\s+\S+\s+\S+\s+\S+\s+(npn13G2\s+Nx=\d+)")


def neutralization_caps(bench, sources):
    """Base-collector capacitance of one side's neutralization devices, stage by stage, at the operating point."""
    bench.deck("operating_point.sp", "operating_point", CODE=sources)
    values = _op_values(bench)
    devices = {1: [], 2: []}
    for stage, cell in ((1, "input_stage"), (2, "output_stage")):
        for _, number, model in NEUTRALIZATION.findall((ROOT / "circuits" / f"{cell}.spice").read_text()):
            devices[int(number)].append(model)
        if not devices[stage]:
            raise BenchError(f"no neutralization device found in circuits/{cell}.spice")
    lines = []
    for stage in (1, 2):
        base, collector = values[f"b{stage}"], values[f"c{stage}"]
        lines += [f"vb{stage} b{stage} 0 {base:.6g}", f"vc{stage} c{stage} 0 dc {collector:.6g} ac 1"]
        lines += [f"xn{stage}_{n} c{stage} b{stage} b{stage} 0 {model}" for n, model in enumerate(devices[stage])]
    bench.deck("neutralization.sp", "neutralization", DEVICES="\n".join(lines))
    _, currents = bench.data("neutralization.txt")
    caps = {stage: -currents[f"c{stage}"][0].imag / (2 * math.pi * 28e9) for stage in (1, 2)}
    for stage, cap in caps.items():
        if not 1e-15 < cap < 1e-12:
            raise BenchError(f"stage {stage} neutralization capacitance {cap:.3g} F is not plausible")
    return caps


def _op_values(bench):
    _, values = bench.data("operating_point.txt")
    nodes = {"b1": "v(xdut.b1p)", "c1": "v(xdut.c1n)", "b2": "v(xdut.b2p)", "c2": "v(xdut.c2n)"}
    return {name: values[node][0] for name, node in nodes.items()}
