"""Crossed-corner and wire-load studies of the block benches, run through signoff sim."""

import argparse
import json
import math
import os
import re
import shlex
import subprocess
import sys
import threading
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/tunvik.toml"
LIMITS = ROOT / "signoff" / "tunvik.limits.toml"
STUDY_FOLDER = Path("build/studies")

# A margin that moves by more than this share of its headroom needs a written reason
QUARTER = 0.25

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
BENCH_FAILED = re.compile(r"^(?:bench \S+ failed:.*|Traceback \(most recent call last\):)", re.M)


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    corner: str
    at: tuple
    about: str

    def settings(self):
        return " ".join("%s=%s" % (name, number_text(value)) for name, value in self.at)


@dataclass(frozen=True)
class Study:
    name: str
    title: str
    make: str
    document: str
    cases: tuple
    benches: tuple


@dataclass(frozen=True)
class Target:
    bench: str
    figure: str
    minimum: float | None
    maximum: float | None
    corners: tuple | None
    kind: str
    source: str
    stretch: bool = False

    def limit_text(self):
        if self.minimum is not None and self.maximum is not None:
            text = "%s to %s" % (number_text(self.minimum), number_text(self.maximum))
        elif self.minimum is not None:
            text = "at least %s" % number_text(self.minimum)
        else:
            text = "at most %s" % number_text(self.maximum)
        if self.corners:
            text += " at " + ", ".join(self.corners)
        return text

    def held_at(self, corner):
        return self.corners is None or corner in self.corners


@dataclass(frozen=True)
class Shift:
    before: float
    after: float
    taken: float
    share: float | None
    flagged: bool


# Studies

CROSSINGS = (
    Case("ss-cold", "ss", (("temp", -20),), "slow transistors at the cold end, ss supply"),
    Case("ff-hot", "ff", (("temp", 105), ("vdd", 0.665)), "fast transistors at the hot end and the low supply"),
    Case("ss-rc-low", "ss", (("rfac", 0.8), ("cfac", 0.8)), "slow transistors with low resistors and capacitors"),
    Case("ff-rc-high", "ff", (("rfac", 1.2), ("cfac", 1.2)), "fast transistors with high resistors and capacitors"),
)

WIRE_LOADS = (
    Case("wire1", "ss", (("wire", 1),), "estimated wire loads"),
    Case("wire2", "ss", (("wire", 2),), "every wire load doubled"),
)

STUDIES = {
    "crossed": Study("crossed", "Crossed corners", "make crossed", "doc/crossed_corners.rst", CROSSINGS,
                     ("channel", "driver", "serial", "clockpath", "detector")),
    "wire": Study("wire", "Wire-load study", "make wire-study", "doc/wire_study.rst", WIRE_LOADS,
                  ("driver", "serial", "clockpath", "detector", "channel", "lane")),
}

# Figures that every run of a bench must print
FIGURES = {
    "driver": ("swing_vppd", "deemphasis_db", "off_side_pct", "gate_swing_vppd", "gate_settling_ps", "mux_tau_ps",
               "source_node_v", "source_node_min_v", "tail_headroom_mv", "dac_current_error_pct",
               "mux_tail_margin_mv", "replica_loop_gain_db", "supply_rejection_db"),
    "serial": ("stream_errors", "divider_errors", "settle_margin_ps", "setup_margin_ps", "retime_setup_ps",
               "hold_margin_ps", "retime_hold_ps"),
    "channel": ("loss_db", "pulse_error_pct", "zf_spare", "pd_eye_mv"),
    "clockpath": ("duty_p0_pct", "duty_p1_pct", "duty_p2_pct", "duty_p3_pct", "skew_ps", "spacing_error_ps",
                  "edge_2080_ps", "dcc_duty_code0_pct", "dcc_duty_code63_pct", "dcc_step_max_pct",
                  "iq_skew_mid_ps", "iq_skew_code0_ps", "iq_skew_code31_ps", "iq_step_max_ps", "iq_step_mean_ps"),
    "detector": ("comparator_theta_code0_mv", "comparator_theta_code31_mv", "comparator_step_max_mv",
                 "comparator_decision_ps", "rc_tau_ns", "dcdet_balance_pct", "qdet_balance_ps", "rc_ripple_mv"),
    "lane": ("bit_errors", "bits_compared", "eye_height_mv", "eye_width_ui", "energy_pj_per_bit"),
}

# ngspice processes that one run of a bench keeps busy
WIDTHS = {"driver": 2}
LANE_JOBS_MAX = 4


# Targets

ARCHITECTURE = "architecture"
BLOCK_PAGE = "block page"
SPECIFICATION = "specification"
REVIEW = "design review"


def limits(path=LIMITS):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def specification_row(table, name, bench, figure):
    """A target read from one of the specification's rows in the locked limits."""
    rows = [row for row in table.get("spec", []) if row.get("name") == name]
    if len(rows) != 1:
        raise StudyError("the limits hold %d rows named %s" % (len(rows), name))
    row = rows[0]
    if row.get("figure") != "%s.%s" % (bench, figure):
        raise StudyError("row %s judges %s, not %s.%s" % (name, row.get("figure"), bench, figure))
    if row.get("min") is None and row.get("max") is None:
        raise StudyError("row %s has no bound" % name)
    corners = tuple(row["corners"]) if row.get("corners") else None
    return Target(bench, figure, row.get("min"), row.get("max"), corners, SPECIFICATION,
                  "the specification's row %s" % name, bool(row.get("stretch")))


def block_target(bench, figure, kind, source, minimum=None, maximum=None, corners=None):
    return Target(bench, figure, minimum, maximum, corners, kind, source)


def targets(table=None):
    """Every target of the studied figures, the specification's read from the limits."""
    table = limits() if table is None else table
    found = [
        specification_row(table, "swing_main", "driver", "swing_vppd"),
        specification_row(table, "deemphasis", "driver", "deemphasis_db"),
        block_target("driver", "off_side_pct", ARCHITECTURE, "Tunvik architecture, section Driver and swing",
                     maximum=4, corners=("ss",)),
        block_target("driver", "gate_swing_vppd", ARCHITECTURE, "Tunvik architecture, section Blocks (cmlmux4)",
                     minimum=0.45, corners=("ss",)),
        block_target("driver", "mux_tau_ps", BLOCK_PAGE, "Driver, tap muxes and bias, section Results",
                     maximum=10),
        block_target("driver", "source_node_v", ARCHITECTURE, "Tunvik architecture, section Driver and swing",
                     minimum=0.12),
        block_target("driver", "source_node_min_v", ARCHITECTURE, "Tunvik architecture, section Driver and swing",
                     minimum=0.12),
        block_target("driver", "tail_headroom_mv", ARCHITECTURE, "Tunvik architecture, section Driver and swing",
                     minimum=25),
        block_target("driver", "dac_current_error_pct", REVIEW, "Tunvik design review, R23", minimum=-5, maximum=5),
        block_target("driver", "mux_tail_margin_mv", ARCHITECTURE, "Tunvik architecture, section Blocks (cmlmux4)",
                     minimum=0),
        block_target("driver", "supply_rejection_db", REVIEW, "Tunvik design review, R25", minimum=20),
        block_target("serial", "stream_errors", BLOCK_PAGE, "Serialiser, divider and retiming, section Results",
                     maximum=0),
        block_target("serial", "divider_errors", BLOCK_PAGE, "Serialiser, divider and retiming, section Results",
                     maximum=0),
        block_target("serial", "settle_margin_ps", ARCHITECTURE, "Tunvik architecture, section Blocks (retime)",
                     minimum=40),
        block_target("serial", "setup_margin_ps", ARCHITECTURE, "Tunvik architecture, section Blocks (ser16)",
                     minimum=25, corners=("ss",)),
        specification_row(table, "channel_loss", "channel", "loss_db"),
        specification_row(table, "channel_pulse", "channel", "pulse_error_pct"),
        block_target("channel", "zf_spare", ARCHITECTURE, "Tunvik architecture, section Adaptation", minimum=2),
        block_target("clockpath", "skew_ps", ARCHITECTURE, "Tunvik architecture, section Blocks (clkbuf)", maximum=2),
        block_target("clockpath", "edge_2080_ps", BLOCK_PAGE, "Clock path, section Results", maximum=15,
                     corners=("ss",)),
        block_target("clockpath", "dcc_duty_code0_pct", BLOCK_PAGE, "Clock path, section Results", maximum=42),
        block_target("clockpath", "dcc_duty_code63_pct", BLOCK_PAGE, "Clock path, section Results", minimum=58),
        block_target("clockpath", "dcc_step_max_pct", ARCHITECTURE, "Tunvik architecture, section Blocks (dcc)",
                     maximum=0.4),
        block_target("clockpath", "iq_skew_mid_ps", ARCHITECTURE, "Tunvik design review, R17", minimum=-0.5,
                     maximum=0.5),
        block_target("clockpath", "iq_skew_code0_ps", ARCHITECTURE, "Tunvik architecture, section Blocks (iqtrim)",
                     maximum=-6),
        block_target("clockpath", "iq_skew_code31_ps", ARCHITECTURE, "Tunvik architecture, section Blocks (iqtrim)",
                     minimum=6),
        block_target("clockpath", "iq_step_max_ps", ARCHITECTURE, "Tunvik architecture, section Blocks (iqtrim)",
                     maximum=0.5),
        block_target("detector", "dcdet_balance_pct", ARCHITECTURE, "Tunvik architecture, section Blocks (dcdet)",
                     minimum=-0.3, maximum=0.3),
        block_target("detector", "qdet_balance_ps", ARCHITECTURE, "Tunvik architecture, section Blocks (qdet)",
                     minimum=-1, maximum=1),
        block_target("detector", "rc_tau_ns", ARCHITECTURE, "Tunvik architecture, section Blocks (dcdet)", minimum=7),
        specification_row(table, "prbs_corners", "lane", "bit_errors"),
        specification_row(table, "prbs_bits", "lane", "bits_compared"),
        specification_row(table, "eye_height", "lane", "eye_height_mv"),
        specification_row(table, "eye_width", "lane", "eye_width_ui"),
        specification_row(table, "energy", "lane", "energy_pj_per_bit"),
    ]
    return {(target.bench, target.figure): target for target in found}


# Reasons for margins that wire = 2 moves by more than a quarter of their headroom, and notes on
# each bench's runs, written after reading them
EXPLANATIONS = {
    ("clockpath", "edge_2080_ps"):
        "Each spine carries 4 fF of wire estimate beside about 13 fF of gate, and wire = 2 makes that 8 fF. "
        "The spine driver, 36 PMOS and 34 NMOS fins behind a 12-fin first stage, was sized for this case: "
        "it gives 11.47 ps at ss with the nominal wire and 13.95 ps with it doubled, 1.05 ps inside the "
        "15 ps that the clock path's page sets at ss. The driver before it, 30 and 28 fins behind 10, gave "
        "16.36 ps (see the failure note on slow spine edges with doubled wires). The slower spine edge is "
        "what the pulse gates and retime flops see, and the lane at wire = 2 loses 0.022 UI of eye width "
        "with it.",
    ("clockpath", "dcc_duty_code0_pct"):
        "The corrector's slow nodes carry their 0.15 fF wire estimates beside the varactor banks, and "
        "doubling them adds charge that no code switches, so each code's share of the delay falls a "
        "little and the low end of the range comes 0.33 % nearer the middle. The range still reaches "
        "41.40 %, 0.60 % beyond the 42 % that it must.",
    ("clockpath", "dcc_step_max_pct"):
        "The largest step, at the carry into the upper banks, grew from 0.359 % to 0.374 % of the period. "
        "We read it as the slower edges into and out of the corrector's slow nodes, which lengthen the "
        "time that each varactor's channel charge counts; we did not separate the two in a run. It "
        "stays 0.026 % under the 0.4 % bound.",
    ("driver", "gate_settling_ps"):
        "The bench's phase and stream nets carry 4 and 2 fF times wire and cfac behind their source "
        "inverters, so with wire = 2 every gate edge of the main mux comes about 9 ps later, and the fitted "
        "settling falls from 12.8 to 11.5 ps. So the window handover sets it, not the wire on the mux "
        "outputs (0.36 fF against about 55 fF of gates). We did not probe the window nodes to show how the "
        "handover changed.",
    ("serial", "settle_margin_ps"):
        "Every stream settles about 52.6 ps before its window at wire = 1, since each retime flop is "
        "clocked by the phase 80 ps ahead of its window. Doubled wires lengthen the flop's clock to output "
        "in three ways at ss: the bench's phase edges slow from 17 to 26 ps (20 to 80 %) on spines of "
        "9.6 fF, each of the flop's 18 local nets carries 0.36 fF, and each stream 4.8 fF. The pre "
        "streams lose most (to 44.5 ps). Their 14-fin output stage drives only 22 fins of gate, so the same "
        "added wire is the largest share of their load, and their 10 to 90 % edge grows from 9.4 to "
        "13.4 ps. The bench's stand-in for clkbuf is a 12-fin LVT inverter, weaker than clkbuf's spine "
        "driver (34 and 36 SLVT fins, 11.5 ps edges at ss), so part of the slower clock is the bench's own.",
}

CROSSED_NOTES = {
    "driver":
        "At ss-rc-low the reference current, which scales as 1/rfac so that the swing holds with the loads, "
        "asks every tail for 1.5 times its ss current through slow transistors at 0.665 V. With a plain "
        "mirror for the mux tails this starved the muxes, and the off side took 8.8 % with 0.427 Vppd of gate "
        "swing (see the failure note on the starved mux tails). txbias sets the mux current from a replica "
        "slice held to a swing reference, and the mux tails now stay in saturation there too (13.7 mV of "
        "margin, 4-fin window switches over 40-fin RVT tails), where they once sat at 0.047 V in deep triode. "
        "The tail DAC's replica follows the tap pairs' source node, which the 11-fin pairs hold at 0.172 V "
        "there, so the DAC gives its design current within 0.2 % with 35.6 mV of headroom. Two figures "
        "outside the rows miss: the supply rejection is 15.2 dB at ss-rc-low and 19.5 dB at ff-hot, where the "
        "stacks have least headroom, against the 20 dB held at the locked corners, and the mux RC at "
        "ff-rc-high is 10.84 ps against 10, since the wider pairs load the muxes. Seven rows of our own "
        "configuration (off_side_rc_low, gate_swing_rc_low, swing_main_rc_low, deemphasis_rc_low, "
        "tail_headroom_rc_low, dac_current_rc_low and mux_tail_margin_rc_low) hold the driver at ss-rc-low on "
        "every sign-off run.",
    "serial":
        "The serial path works at every crossing. Its least settle margin is 54.0 ps at ss-rc-low, against "
        "52.6 ps at ss, and its least hold is 11.8 ps at ff-rc-high, against 10.8 ps at ff. The hot end "
        "stays the slow one, as the Tunvik architecture states for 0.665 V.",
    "clockpath":
        "The clock path meets every target at every crossing. The pair duties at code 32 lean most at "
        "ss-rc-low (50.73 % and 49.05 %), where the spines' and trims' wire estimates grow against slow "
        "devices, and the correctors take that out. The trims' step stays flat, 0.47 ps of skew at most. "
        "The spine edges take 10.65 ps at most, at ss-rc-low, against 12.36 ps with the spine driver "
        "before it (30 and 28 fins behind 10).",
    "detector":
        "Both detectors balance within their budgets at every crossing, and the RC keeps tau at 7.29 ns "
        "or more. The comparator's trim range is what moves: the trim is capacitance on the integration "
        "nodes, whose worth follows the input pair's gain, and at ss-cold the range is 23.03 mV each way "
        "at its nearer end, against 31.28 mV at ss. The detector page estimates the offset sigma there at "
        "6.51 mV, so the trim covers 3.53 sigmas, just over the 3.5 that the page asks for. The comparator "
        "before it, with RVT banks and 24 input fingers a side, reached 21.7 mV, 3.0 sigmas of its 7.1 mV "
        "(see the failure note on the trim range at slow and cold). The row comparator_range_cold of our own "
        "configuration holds the reach at ss-cold on every sign-off run, through the comparator bench.",
    "channel":
        "The channel depends on cfac through its pads and on rfac through the driver loads of the "
        "zero-forcing deck, and on neither temperature nor supply, so ss-cold and ff-hot repeat ss and ff. "
        "The loss row is held at tt alone, with nominal pads. The bench takes the driver's own capacitance "
        "from the corner's name (40 fF at ss, 47 fF at ff), so the R and C crossings keep that of their "
        "process corner. The zero-forcing codes keep at least 3.47 units from the clamps, at ff-rc-high.",
}

WIRE_NOTES = {
    "detector":
        "Both runs went to their end, confirming decisions included, so with doubled wires both detectors "
        "decide 0 just below their balance and 1 just above it. There qdet balances 0.053 ps from 90 degrees, "
        "dcdet 0.069 % from 50 %, and the trim reaches 29.1 mV each way against 31.3 mV. The bench's earlier "
        "version failed at wire = 2 when qdet decided 1 on both sides (see the failure note on qdet's "
        "confirming decisions).",
    "channel":
        "The channel bench has no net with a wire estimate: its pads are 200 fF times cfac and the driver's "
        "capacitance is a fixed figure for each corner. So wire = 2 changes nothing here, as it should. The "
        "loss row is held at tt alone, with nominal pads, so its ss figure is shown but not judged.",
}


# What the recorded runs stand for, said above the list of runs
OLDER_RUNS = (
    "The channel, driver and serial runs are older, made before the spine driver grew to 36 and 34 fins "
    "behind 12 and before the comparator's SLVT banks and the detector bench's confirming runs. They stand, "
    "since none of those benches holds clkbuf, the comparator or the detector deck: the driver and serial "
    "benches clock from stand-in inverters of their own.")

RUNS_NOTES = {
    "crossed": "The clockpath and detector runs are on the present circuits. " + OLDER_RUNS,
    "wire":
        "The clockpath, detector and lane runs are on the present circuits. " + OLDER_RUNS,
}

# Reading a run

def number(text):
    """A finite number as a bench prints it, or an error."""
    text = text.strip()
    if not NUMBER.fullmatch(text):
        raise StudyError("'%s' is not a number" % text)
    value = float(text)
    if not math.isfinite(value):
        raise StudyError("'%s' is not finite" % text)
    return value


def number_text(value):
    return "%g" % value


def printed_figures(text):
    """Each 'name = value' line of a bench's output, as raw text under its name, in order."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(match.group(2))
    return found


def clean_figures(text):
    """Every figure printed once, or printed again with the same value, as a number."""
    figures = {}
    for name, raw in printed_figures(text).items():
        try:
            values = {number(value) for value in raw}
        except StudyError:
            continue
        if len(values) == 1:
            figures[name] = values.pop()
    return figures


def read_figures(text, required):
    """Figures of one run: every cleanly printed one, and each required one or an error."""
    found = printed_figures(text)
    for name in required:
        if name not in found:
            continue
        try:
            values = {number(value) for value in found[name]}
        except StudyError as error:
            raise StudyError("figure %s is garbled: %s" % (name, error))
        if len(values) > 1:
            raise StudyError("figure %s is printed with %d different values" % (name, len(values)))
    figures = clean_figures(text)
    missing = [name for name in required if name not in figures]
    if missing:
        raise StudyError("missing figure%s %s" % ("s" * (len(missing) > 1), ", ".join(missing)))
    if not figures:
        raise StudyError("the bench printed no figure")
    return figures


def header_settings(text):
    """Process, temperature and parameters that a run's corner header gives the deck."""
    settings = {}
    model = re.search(r"7nm_(TT|SS|FF)\.pm", text)
    if model:
        settings["process"] = model.group(1).lower()
    temperature = re.search(r"^\s*\.temp\s+(\S+)", text, re.M | re.I)
    if temperature:
        settings["temp"] = number(temperature.group(1))
    for name, value in re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", text, re.M | re.I):
        settings[name.lower()] = number(value)
    return settings


def expected_settings(table, case):
    """Process, supply, temperature and parameters that a case asks of the deck."""
    corners = [corner for corner in table.get("corner", []) if corner.get("name") == case.corner]
    if len(corners) != 1:
        raise StudyError("the limits hold %d corners named %s" % (len(corners), case.corner))
    corner = corners[0]
    expected = {"process": corner["process"], "vdd": float(corner["vdd"]), "temp": float(corner["temp"])}
    expected.update({name: float(value) for name, value in corner.get("params", {}).items()})
    expected.update({name: float(value) for name, value in case.at})
    return expected


def check_header(text, expected):
    """Fails unless the run's header sets every value that the case asks for."""
    found = header_settings(text)
    for name, value in expected.items():
        if name not in found:
            raise StudyError("the run's header does not set %s" % name)
        if name == "process":
            if found[name] != value:
                raise StudyError("the run's header loads process %s, not %s" % (found[name], value))
        elif not math.isclose(found[name], value, rel_tol=1e-9, abs_tol=1e-12):
            raise StudyError("the run's header sets %s = %g, not %g" % (name, found[name], value))


def summary_fault(stdout, bench):
    """The fault that signoff sim printed for a bench's run, or None when it printed figures."""
    lines = [line for line in stdout.splitlines() if line.startswith(bench + " ") and ": " in line]
    if not lines:
        return "signoff sim printed no result for bench %s" % bench
    for line in lines:
        summary = line.split(": ", 1)[1]
        if not re.match(r"[A-Za-z_]\w*=", summary):
            return summary
    return None


# Margins

def headroom(value, target):
    """Distance of a figure inside its target, negative when missed; a range counts its nearer bound."""
    if not math.isfinite(value):
        raise StudyError("%s is not a finite figure" % value)
    sides = []
    if target.minimum is not None:
        sides.append(value - target.minimum)
    if target.maximum is not None:
        sides.append(target.maximum - value)
    if not sides:
        raise StudyError("target of %s has no bound" % target.figure)
    return min(sides)


def shift(base, loaded, target, quarter=QUARTER):
    """Headroom at the base load, what the heavier load takes of it, and whether that is over a quarter."""
    before = headroom(base, target)
    after = headroom(loaded, target)
    taken = before - after
    share = taken / before if before > 0 else None
    return Shift(before, after, taken, share, abs(taken) > quarter * max(before, 0.0))


# Running

def width(bench, jobs):
    if bench == "lane":
        return min(LANE_JOBS_MAX, jobs)
    return WIDTHS.get(bench, 1)


def run_command(bench, case, folder, jobs):
    """The signoff sim command of one run, and the environment it adds."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", case.corner]
    for name, value in case.at:
        command += ["--at", "%s=%s" % (name, number_text(value))]
    command += ["-j", "1", "--out", str(folder)]
    environment = {"TUNVIK_LANE_JOBS": str(width(bench, jobs))} if bench == "lane" else {}
    return command, environment


def command_text(command, environment):
    words = ["%s=%s" % item for item in sorted(environment.items())]
    return " ".join(words + [shlex.join(command)])


def point_name(case):
    """signoff's folder name for a case's point, such as ss_cfac_0.8_rfac_0.8."""
    return case.corner + "".join("_%s_%s" % (key, float(value)) for key, value in sorted(case.at))


def case_logs(folder, case):
    """The one command log of a case's own point.

    signoff sim also runs a row of our own whose at lies beside the case's (the rows at ss with
    low R and C, for one), so a run folder can hold more than one point.
    """
    logs = sorted(Path(folder).glob("*/command.log"))
    own = [log for log in logs if log.parent.name == point_name(case)]
    if len(own) != 1:
        raise StudyError("%d command logs of point %s among %d in %s" % (len(own), point_name(case), len(logs), folder))
    return own


def run_one(study, bench, case, jobs, table):
    """Runs one bench at one case and returns its record, failed or not."""
    folder = STUDY_FOLDER / study.name / ("%s-%s" % (bench, case.name))
    command, environment = run_command(bench, case, folder, jobs)
    record = {"bench": bench, "case": case.name, "corner": case.corner, "at": dict(case.at),
              "command": command_text(command, environment), "folder": str(folder), "figures": {},
              "status": "failed", "reason": "", "cpu_seconds": None}
    (ROOT / folder).parent.mkdir(parents=True, exist_ok=True)
    output = ROOT / folder.with_suffix(".out")
    with open(output, "w") as handle:
        process = subprocess.Popen(command, cwd=ROOT, env=os.environ | environment, stdout=handle,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    record["cpu_seconds"] = round(usage.ru_utime + usage.ru_stime, 1)
    record["signoff_exit"] = code
    stdout = output.read_text(errors="replace")

    try:
        # signoff sim exits 1 for a missed row as well as for a failed run
        if code not in (0, 1):
            last = stdout.strip().splitlines()
            raise StudyError("signoff sim exited %d: %s" % (code, last[-1] if last else "no output"))
        logs = case_logs(ROOT / folder / "spec" / bench, case)
        text = logs[0].read_text(errors="replace")
        record["figures"] = clean_figures(text)
        failed = BENCH_FAILED.search(text)
        if failed:
            raise StudyError(failed.group(0).strip())
        fault = summary_fault(stdout, bench)
        if fault:
            raise StudyError(fault)
        check_header((logs[0].parent / "header.spice").read_text(), expected_settings(table, case))
        record["figures"] = read_figures(text, FIGURES.get(bench, ()))
        record["status"] = "ran"
    except (StudyError, OSError) as error:
        record["reason"] = str(error)
    return record


PRINTING = threading.Lock()


def say(line):
    with PRINTING:
        sys.stdout.write(line + "\n")
        sys.stdout.flush()


def run_all(study, benches, jobs, table):
    """Every case of every bench, side by side up to jobs ngspice processes."""
    plans = [(bench, case) for bench in benches for case in study.cases]
    for bench, _ in plans:
        if width(bench, jobs) > jobs:
            raise StudyError("bench %s runs %d ngspice at once, more than --jobs %d" % (bench, width(bench, jobs), jobs))
    free = [jobs]
    condition = threading.Condition()
    records = {}
    threads = []

    def work(bench, case, needed):
        try:
            record = run_one(study, bench, case, jobs, table)
        except Exception as error:  # a crash in one run must not lose the others' records
            record = {"bench": bench, "case": case.name, "status": "failed", "reason": "study crashed: %s" % error,
                      "figures": {}}
        with condition:
            records["%s/%s" % (bench, case.name)] = record
            free[0] += needed
            condition.notify_all()
        say("%s %s: %s" % (bench, case.name, record["status"] if record["status"] == "ran" else
                           "failed, " + record["reason"]))

    for bench, case in plans:
        needed = width(bench, jobs)
        with condition:
            condition.wait_for(lambda: free[0] >= needed)
            free[0] -= needed
        say("%s %s: started" % (bench, case.name))
        thread = threading.Thread(target=work, args=(bench, case, needed))
        thread.start()
        threads.append(thread)
    for thread in threads:
        thread.join()
    return records


# Records

def results_path(study):
    return ROOT / STUDY_FOLDER / ("%s.json" % study.name)


def load_results(study):
    path = results_path(study)
    if not path.is_file():
        return {}
    return json.loads(path.read_text()).get("runs", {})


def save_results(study, runs):
    path = results_path(study)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps({"study": study.name, "runs": runs}, indent=1, sort_keys=True) + "\n")
    temporary.replace(path)


# Documents

def rst_table(header, rows):
    """A simple reStructuredText table."""
    rows = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * size for size in widths)
    lines = [rule, "  ".join(str(cell).ljust(size) for cell, size in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(size) for cell, size in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def value_text(value):
    return "%.4g" % value


def heading(text, mark):
    return "%s\n%s" % (text, mark * len(text))


def ordered_figures(bench, runs):
    """The bench's studied figures first, then the others in the order printed."""
    names = list(FIGURES.get(bench, ()))
    for run in runs:
        names += [name for name in run.get("figures", {}) if name not in names]
    return names


def target_text(target):
    if target is None:
        return "none"
    return "%s (%s)" % (target.limit_text(), target.kind)


def runs_section(study, runs):
    rows = []
    for key in sorted(runs, key=lambda key: run_order(study, key)):
        run = runs[key]
        cpu = "%.0f" % run["cpu_seconds"] if run.get("cpu_seconds") is not None else "none"
        result = "ran" if run["status"] == "ran" else "failed: " + run["reason"]
        rows.append([key, "``%s``" % run.get("command", ""), cpu, result])
    return rst_table(["Run", "Command", "CPU s", "Result"], rows)


def run_order(study, key):
    bench, case = key.split("/", 1)
    benches = list(study.benches)
    cases = [item.name for item in study.cases]
    return (benches.index(bench) if bench in benches else len(benches), bench,
            cases.index(case) if case in cases else len(cases), case)


def crossed_document(study, runs, table):
    found = targets(table)
    lines = [
        ".. Generated by ``%s`` (python3 -m tunvik.studies crossed) from the runs listed at the end; "
        "edit tunvik/studies.py, not this page." % study.make,
        "",
        heading(study.title, "="),
        "",
        "The locked corners pair slow transistors with the hot end and high resistors and capacitors (ss), and fast "
        "transistors with the cold end and low ones (ff). The specification's ranges also allow the crossings below, "
        "which no row holds. We run each block's bench once at each crossing, outside CI, to see which blocks lean on "
        "the pairing. Every figure here comes from the schematic (transistors on the ASAP7 models, no layout), through "
        "``signoff sim`` with ``--at`` on top of the named corner.",
        "",
        rst_table(["Crossing", "Corner", "Settings", "What it tests"],
                  [[case.name, case.corner, "``%s``" % case.settings(), case.about] for case in study.cases]),
        "",
        "Each target is marked by its source. Specification targets are the specification's rows as the locked limits "
        "give them, architecture targets are the budgets of the Tunvik architecture, and block-page targets are those "
        "that the block's own page states. A target stated for one corner is held at the crossings of that corner's "
        "process, and a miss is marked only where the target is held.",
        "",
    ]
    misses = []
    for bench in study.benches:
        bench_runs = {case.name: runs.get("%s/%s" % (bench, case.name)) for case in study.cases}
        lines += [heading("Bench %s" % bench, "-"), ""]
        done = [run for run in bench_runs.values() if run]
        if not done:
            lines += ["Not run yet.", ""]
            continue
        rows = []
        for name in ordered_figures(bench, done):
            target = found.get((bench, name))
            cells = [name, target_text(target)]
            for case in study.cases:
                run = bench_runs[case.name]
                if not run or name not in run.get("figures", {}):
                    cells.append("not run" if not run else "none")
                    continue
                value = run["figures"][name]
                text = value_text(value)
                if target and headroom(value, target) < 0:
                    if target.held_at(case.corner):
                        text += " missed"
                        misses.append((bench, case, name, value, target))
                    else:
                        text += " (not held)"
                cells.append(text)
            rows.append(cells)
        lines += [rst_table(["Figure", "Target", *[case.name for case in study.cases]], rows), ""]
        failed = [(case, bench_runs[case.name]) for case in study.cases
                  if bench_runs[case.name] and bench_runs[case.name]["status"] != "ran"]
        for case, run in failed:
            lines += ["The run at %s failed: %s." % (case.name, run["reason"].rstrip(".")), ""]
        sources = sorted({(target.kind, target.source) for (name_bench, _), target in found.items()
                          if name_bench == bench})
        if sources:
            lines += ["Targets: " + "; ".join("%s (%s)" % (source, kind) for kind, source in sources) + ".", ""]
        if bench in CROSSED_NOTES:
            lines += [CROSSED_NOTES[bench], ""]

    lines += [heading("Misses", "-"), ""]
    if misses:
        lines += [rst_table(["Bench", "Crossing", "Figure", "Value", "Target", "Source"],
                            [[bench, case.name, name, value_text(value), target.limit_text(), target.source]
                             for bench, case, name, value, target in misses]), ""]
    else:
        lines += ["No run that finished missed a target held at its crossing.", ""]
    lines += [heading("Runs", "-"), ""]
    if study.name in RUNS_NOTES:
        lines += [RUNS_NOTES[study.name], ""]
    lines += [runs_section(study, runs), ""]
    return "\n".join(lines)


def wire_document(study, runs, table):
    found = targets(table)
    base, loaded = study.cases
    lines = [
        ".. Generated by ``%s`` (python3 -m tunvik.studies wire) from the runs listed at the end; "
        "edit tunvik/studies.py, not this page." % study.make,
        "",
        heading(study.title, "="),
        "",
        "Until there is a layout, every local net carries 0.15 fF times ``wire``, each quarter-rate phase spine 4 fF "
        "times ``wire`` and each cursor stream 2 fF times ``wire``, all scaled by ``cfac``. The specification asks how "
        "each margin moves when every wire load doubles. We run each block bench at ss with ``--at wire=1`` and "
        "``--at wire=2`` through ``signoff sim``, on the schematic (transistors on the ASAP7 models, no layout).",
        "",
        "The headroom of a figure is its distance inside its target at wire = 1, taken from the nearer bound of a "
        "range. What wire = 2 takes is that headroom less the headroom at wire = 2, so a negative share means the "
        "doubled load gave margin back. A margin that moves by more than a quarter of its headroom, either way, is "
        "flagged and explained below its table. Each target is marked by its source: the specification's rows as the "
        "locked limits give them, the budgets of the Tunvik architecture, or the block's own page. A target that the "
        "limits hold at tt alone is shown against the ss figure too, and its corner is named.",
        "",
    ]
    wanting = []
    for bench in study.benches:
        first = runs.get("%s/%s" % (bench, base.name))
        second = runs.get("%s/%s" % (bench, loaded.name))
        lines += [heading("Bench %s" % bench, "-"), ""]
        if not first and not second:
            lines += ["Not run yet.", ""]
            continue
        rows = []
        flagged = []
        for name in FIGURES.get(bench, ()):
            target = found.get((bench, name))
            values = [run["figures"].get(name) if run and run["status"] == "ran" else None for run in (first, second)]
            cells = [name, target_text(target)] + [value_text(value) if value is not None else "none" for value in values]
            if None in values:
                cells += ["none"] * 4
            elif target is None:
                cells += [value_text(values[1] - values[0]), "no target", "", ""]
            else:
                moved = shift(values[0], values[1], target)
                if moved.share is not None:
                    share = "%.0f %%" % (100 * moved.share)
                else:
                    share = "at the bound" if moved.before == 0 else "missed"
                flags = ["over a quarter"] * moved.flagged
                if not target.held_at(base.corner):
                    flags.append("held at %s only" % ", ".join(target.corners))
                cells += [value_text(values[1] - values[0]), value_text(moved.before), share, ", ".join(flags)]
                if moved.flagged:
                    flagged.append(name)
            rows.append(cells)
        lines += [rst_table(["Figure", "Target", base.name, loaded.name, "Change", "Headroom", "Taken", "Flag"], rows), ""]
        for run, case in ((first, base), (second, loaded)):
            if not run:
                lines += ["The run at %s is not made yet." % case.name, ""]
            elif run["status"] != "ran":
                lines += ["The run at %s failed: %s." % (case.name, run["reason"].rstrip(".")), ""]
        for name in FIGURES.get(bench, ()):
            reason = EXPLANATIONS.get((bench, name))
            if reason is None and name in flagged:
                wanting.append("%s.%s" % (bench, name))
                reason = "No explanation is written yet."
            if reason:
                lines += ["``%s``: %s" % (name, reason), ""]
        sources = sorted({(target.kind, target.source) for (name_bench, _), target in found.items()
                          if name_bench == bench})
        if sources:
            lines += ["Targets: " + "; ".join("%s (%s)" % (source, kind) for kind, source in sources) + ".", ""]
        if bench in WIRE_NOTES:
            lines += [WIRE_NOTES[bench], ""]
    lines += [heading("Runs", "-"), ""]
    if study.name in RUNS_NOTES:
        lines += [RUNS_NOTES[study.name], ""]
    lines += [runs_section(study, runs), ""]
    return "\n".join(lines), wanting


def write_document(study, runs, table):
    if study.name == "crossed":
        text, wanting = crossed_document(study, runs, table), []
    else:
        text, wanting = wire_document(study, runs, table)
    (ROOT / study.document).write_text(text)
    return wanting


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tunvik.studies")
    parser.add_argument("study", choices=sorted(STUDIES))
    parser.add_argument("--bench", nargs="+", metavar="NAME", help="these benches only (default: every bench of the study)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once (default 2)")
    parser.add_argument("--write", action="store_true", help="write the document from the recorded runs, running nothing")
    args = parser.parse_args(argv)
    study = STUDIES[args.study]
    benches = args.bench or list(study.benches)
    unknown = [bench for bench in benches if bench not in study.benches]
    if unknown:
        parser.error("the %s study has no bench %s" % (study.name, ", ".join(unknown)))
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")

    table = limits()
    runs = load_results(study)
    made = {}
    if not args.write:
        try:
            made = run_all(study, benches, args.jobs, table)
        except StudyError as error:
            print("study %s: %s" % (study.name, error), file=sys.stderr)
            return 1
        # another study run may have saved meanwhile, so merge into what is on disk now
        runs = load_results(study)
        runs.update(made)
        save_results(study, runs)
    wanting = write_document(study, runs, table)

    failed = sorted(key for key, run in made.items() if run["status"] != "ran")
    for key in failed:
        print("run %s failed: %s" % (key, made[key]["reason"]), file=sys.stderr)
    if wanting:
        print("margins moved by over a quarter of their headroom with no explanation: %s" % ", ".join(wanting),
              file=sys.stderr)
    print("wrote %s from %d runs" % (study.document, len(runs)))
    return 1 if failed or wanting else 0


if __name__ == "__main__":
    sys.exit(main())
