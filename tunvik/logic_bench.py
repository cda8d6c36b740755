"""Logic bench: the RTL in Icarus through cocotb, trained on the bit-level link model."""

import json
import math
import os
import random
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tunvik import prbs, zf
from tunvik.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic"
RTL = ROOT / "rtl"
TOP = "tb_logic"
TEST_MODULE = "test_logic"

# Cases in the order the cocotb module runs them
CASES = (
    "reset",
    "nominal_d0",
    "nominal_d1",
    "nominal_d4",
    "known_answer",
    "directed_start",
    "beyond_reach",
    "stuck_zero",
    "stuck_mid",
    "frozen_payload",
    "open_channel",
    "flat_channel",
    "repeat_old",
    "lost_messages",
    "lost_eleven",
    "nrz_unchanged",
    "pam4_prbs_word",
    "pam4_gray_decode",
    "pam4_reset_fail",
    "pam4_mode_switch",
)

# Cases whose back channel must end in FAIL with bc_stuck
STUCK_CASES = ("stuck_zero", "stuck_mid", "lost_eleven")

# Training trace picture
TRACE_NAME = "training_trace.png"
TRACE_SIZE = (5.0, 3.2)
TRACE_DPI = 80

# Detector models of the duty loop
CLOCK_PERIOD_NS = 1.28
# The detectors' RC, 110 kohm by 100 fF, both scaled by 1.2 at ss
DETECTOR_TAU_NS = 11.0 * 1.2 * 1.2
TRIM_STEP_MV = 0.5
CODE_GAIN_MV = 1.0


class LogicBenchError(SimulationError):
    pass


class Detector:
    """Comparator behind an RC low-pass, on an error linear in a loop code.

    The RC input is the duty or phase error, ``gain`` millivolts per code step
    away from ``right``, positive when the code is too high, and a positive
    input gives dec = 1, which the loop answers by lowering the code. The 5-bit
    trim adds ``trim_step`` for each code above 15.5 to the comparator's offset,
    so the same sense holds for the trim. The short across the comparator's
    inputs also shorts the RC's capacitors, so after its release the RC charges
    from zero. The RC's state carries over from one decision to the next.
    """

    def __init__(self, right, offset, gain=CODE_GAIN_MV, trim_step=TRIM_STEP_MV, tau=DETECTOR_TAU_NS):
        if abs(offset) > 15.5 * trim_step:
            raise ValueError("offset %.3f mV lies outside the trim range" % offset)
        self.right = right
        self.offset = offset
        self.gain = gain
        self.trim_step = trim_step
        self.keep = math.exp(-CLOCK_PERIOD_NS / tau)
        self.state = 0.0
        self.trim = 16

    def trim_input(self, trim):
        return self.offset + self.trim_step * (trim - 15.5)

    def advance(self, code, shorted):
        """One clk cycle; returns True when the comparator's input is positive."""
        if shorted:
            self.state = 0.0
        else:
            target = self.gain * (code - self.right)
            self.state = target + (self.state - target) * self.keep
        return self.state + self.trim_input(self.trim) > 0.0


def detectors(seed):
    """The three detector models, with seeded offsets and right codes away from mid.

    The right codes are ones that a SAR deciding 16 cycles or less after each code change misses by
    more than a step, so the final-code check catches a loop that skips its settling wait.
    """
    generator = random.Random(seed)
    span = 12.0 * TRIM_STEP_MV
    return {
        "i": Detector(41.3, generator.uniform(-span, span)),
        "q": Detector(25.3, generator.uniform(-span, span)),
        "iq": Detector(20.3, generator.uniform(-span, span)),
    }


def code_error(detector, code):
    """Distance in steps between a final code and the right one."""
    return abs(code - detector.right)


def trim_residual(detector, trim):
    """Offset left after trimming, in trim steps."""
    return abs(detector.trim_input(trim)) / detector.trim_step


def prbs7_breaks(bits):
    """Indices where a bit stream breaks the PRBS7 recurrence b[n] = b[n-7] xor b[n-6]."""
    bits = np.asarray(bits, dtype=np.uint8)
    return np.flatnonzero(bits[7:] != (bits[:-7] ^ bits[1:-6])) + 7


# PAM4 symbols and the logic's words
# Levels in units of the outer level, by Gray pair (g1, g0)
GRAY_LEVELS = {(0, 0): -1.0, (0, 1): -1.0 / 3, (1, 1): 1.0 / 3, (1, 0): 1.0}

# The word built in one cycle has its lower half in bits 31:16 of the probe two cycles later
WORD_LATENCY = 2

PATTERNS = {"prbs7": prbs.PRBS7, "prbs31": prbs.PRBS31}


def stream_word(value, what="a stream word"):
    """One 32-bit word of the probe, refused when it is anything else."""
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < 1 << 32:
        raise LogicBenchError("%s holds %r, not a 32-bit word" % (what, value))
    return int(value)


def logic_words(probe_words):
    """The logic's words on one stream, each from bits 31:16 of a probe word and bits 15:0 of the next.

    The probe gathers the stream words of each clk cycle, which are the upper half of one of the logic's
    words and the lower half of the next, so word i here is the one that sent its lower half in probe i.
    """
    words = [stream_word(word, "the probe") for word in probe_words]
    if len(words) < 2:
        raise LogicBenchError("%d probe words hold no whole word of the logic" % len(words))
    return [(first >> 16) | ((second & 0xFFFF) << 16) for first, second in zip(words, words[1:])]


def symbol_level(m, l):
    """The level of one symbol from its two stream bits, the MSB pair carrying two thirds of the swing."""
    return (2 * m - 1) * 2.0 / 3 + (2 * l - 1) / 3.0


def gray_pair(level):
    """The Gray pair of the nearest level, sliced at 0 and at plus and minus two thirds."""
    if not math.isfinite(level) or abs(level) > 1.5:
        raise LogicBenchError("level %r lies outside the four PAM4 levels" % (level,))
    return min(GRAY_LEVELS, key=lambda pair: abs(GRAY_LEVELS[pair] - level))


def gray_decode(msb, lsb):
    """The 64 bits of one PAM4 word from its MSB and LSB stream words, symbol k in bits 2k and 2k + 1."""
    msb = stream_word(msb, "the MSB stream")
    lsb = stream_word(lsb, "the LSB stream")
    word = 0
    for symbol in range(32):
        g1, g0 = gray_pair(symbol_level(msb >> symbol & 1, lsb >> symbol & 1))
        word |= g1 << 2 * symbol | g0 << 2 * symbol + 1
    return word


def gray_encode(word):
    """MSB and LSB stream words of a 64-bit PAM4 word, m = g1 and l = g1 xor g0, as the logic maps them."""
    if isinstance(word, bool) or not isinstance(word, (int, np.integer)) or not 0 <= word < 1 << 64:
        raise LogicBenchError("%r is not a 64-bit word" % (word,))
    msb = lsb = 0
    for symbol in range(32):
        g1 = int(word) >> 2 * symbol & 1
        g0 = int(word) >> 2 * symbol + 1 & 1
        msb |= g1 << symbol
        lsb |= (g1 ^ g0) << symbol
    return msb, lsb


def word_errors(sent, decoded):
    """Count of words whose decoded bits differ from those sent."""
    sent = list(sent)
    decoded = list(decoded)
    if not sent or len(sent) != len(decoded):
        raise LogicBenchError("%d words sent against %d decoded" % (len(sent), len(decoded)))
    for word in sent + decoded:
        if isinstance(word, bool) or not isinstance(word, (int, np.integer)) or word < 0:
            raise LogicBenchError("%r is not a word" % (word,))
    return sum(1 for one, other in zip(sent, decoded) if one != other)


def sequence_words(patterns, widths):
    """What PRBS payload words must carry, both generators running from bit 0 together.

    Word i holds widths[i] bits of the sequence patterns[i], bit 0 first, from where the words before it
    end, so 32-bit NRZ words and 64-bit PAM4 words follow each other with no bit lost or sent twice.
    """
    patterns = list(patterns)
    widths = list(widths)
    if not widths or len(patterns) != len(widths):
        raise LogicBenchError("%d patterns for %d words" % (len(patterns), len(widths)))
    if any(width not in (32, 64) for width in widths):
        raise LogicBenchError("words are 32 or 64 bits, not %s" % sorted(set(widths) - {32, 64}))
    unknown = sorted(set(patterns) - set(PATTERNS))
    if unknown:
        raise LogicBenchError("no pattern %s" % ", ".join(map(str, unknown)))
    total = sum(widths)
    streams = {name: prbs.generate(PATTERNS[name], total) for name in set(patterns)}
    words = []
    position = 0
    for name, width in zip(patterns, widths):
        bits = streams[name][position:position + width].astype(object)
        words.append(int(sum(bit << index for index, bit in enumerate(bits))))
        position += width
    return words


# Results
def read_case(path, name):
    """One case's result file, checked for the fields that the figures use."""
    if not path.is_file():
        raise LogicBenchError("case %s did not report (no %s)" % (name, path))
    try:
        result = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise LogicBenchError("case %s wrote a garbled result: %s" % (name, error))
    if not isinstance(result, dict):
        raise LogicBenchError("case %s wrote %s, not a result" % (name, type(result).__name__))
    if result.get("case") != name:
        raise LogicBenchError("case %s wrote a result for %r" % (name, result.get("case")))
    if result.get("finished") is not True:
        raise LogicBenchError("case %s did not finish" % name)
    if not isinstance(result.get("passed"), bool):
        raise LogicBenchError("case %s has no pass or fail" % name)
    misses = result.get("misses")
    if not isinstance(misses, list) or not all(isinstance(miss, str) for miss in misses):
        raise LogicBenchError("case %s has no list of misses" % name)
    if result["passed"] == bool(misses):
        raise LogicBenchError("case %s says passed=%s with %d misses" % (name, result["passed"], len(misses)))
    return result


def read_results(folder, cases=CASES):
    return {name: read_case(Path(folder) / ("%s.json" % name), name) for name in cases}


def _flag(result, name):
    value = result.get("flagged")
    if not isinstance(value, bool):
        raise LogicBenchError("case %s has no flag result" % name)
    return value


def figures(results):
    """The bench's six figures from a complete set of case results, the word errors only where they were counted."""
    missing = [name for name in CASES if name not in results]
    if missing:
        raise LogicBenchError("no result for %s" % ", ".join(missing))
    unknown = results["reset"].get("unknown_outputs")
    if not isinstance(unknown, int) or isinstance(unknown, bool) or unknown < 0:
        raise LogicBenchError("case reset has no count of unknown outputs")
    # A decode case that failed before it decoded has no count, and its row then goes unmeasured
    decode = results["pam4_gray_decode"]
    word_count = decode.get("word_errors")
    if ("word_errors" in decode or decode["passed"]) and (not isinstance(word_count, int)
                                                          or isinstance(word_count, bool) or word_count < 0):
        raise LogicBenchError("case pam4_gray_decode has no count of word errors")
    found = {
        "failures": sum(1 for name in CASES if not results[name]["passed"]),
        "cases": len(CASES),
        "beyond_reach_flagged": int(_flag(results["beyond_reach"], "beyond_reach")),
        "stuck_flagged": int(all(_flag(results[name], name) for name in STUCK_CASES)),
        "unknown_outputs": unknown,
    }
    if "word_errors" in decode:
        found["pam4_word_errors"] = word_count
    return found


def check_counts(results, tests, failed):
    """cocotb's own count of tests and failures must agree with the case files."""
    ours = sum(1 for result in results.values() if not result["passed"])
    if tests != len(results):
        raise LogicBenchError("cocotb ran %d tests, %d cases reported" % (tests, len(results)))
    if failed != ours:
        raise LogicBenchError("cocotb failed %d tests, the case files %d" % (failed, ours))


# Training trace
def plot_trace(trace, paths):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    blocks = trace["block"]
    figure, axes = plt.subplots(figsize=TRACE_SIZE, dpi=TRACE_DPI)
    for name, colour in (("pre", "tab:blue"), ("main", "tab:green"), ("post", "tab:red"), ("null", "tab:grey")):
        axes.plot(blocks, trace[name], color=colour, linewidth=1.0, label=name)
    if trace.get("data_block") is not None:
        axes.axvline(trace["data_block"], color="black", linewidth=0.6, linestyle="--")
        axes.annotate("DATA", (trace["data_block"], 104), xytext=(-3, 0), textcoords="offset points", fontsize=7,
                      ha="right")
    axes.set_xlabel("Block")
    axes.set_ylabel("Code (units)")
    axes.set_ylim(0, 145)
    axes.grid(True, linewidth=0.4)
    error = axes.twinx()
    error.plot(trace["error_block"], trace["mean_error"], color="black", linewidth=0.8, linestyle=":", label="mean |e|")
    error.set_ylabel("Mean |e| (LSB)")
    error.set_ylim(bottom=0)
    lines = [line for line in axes.get_lines() + error.get_lines() if not line.get_label().startswith("_")]
    axes.legend(lines, [line.get_label() for line in lines], fontsize=7, loc="upper center", ncol=3)
    axes.set_title("FFE training at D = 4, nominal channel", fontsize=9)
    figure.tight_layout()
    for path in paths:
        figure.savefig(path, dpi=TRACE_DPI)
    plt.close(figure)


# Simulation
def sources():
    rtl = sorted(RTL.glob("*.sv"))
    if not rtl:
        raise LogicBenchError("no RTL in %s" % RTL)
    return rtl + [BENCH / "tb_logic.sv"]


def simulate(folder, cases=None, environment=None):
    """Build the RTL with the bench top and run the cocotb cases.

    Returns the folder of the case files with cocotb's own count of tests and failures.
    """
    try:
        from cocotb_tools.runner import get_runner, get_results
    except ImportError as error:
        raise LogicBenchError("cocotb is not installed: %s" % error)

    folder = Path(folder).resolve()
    results = folder / "results"
    results.mkdir(parents=True, exist_ok=True)
    for stale in results.glob("*.json"):
        stale.unlink()
    for path in (str(ROOT), str(BENCH)):
        if path not in sys.path:
            sys.path.insert(0, path)

    try:
        runner = get_runner("icarus")
        runner.build(sources=sources(), hdl_toplevel=TOP, build_args=["-g2012"], build_dir=folder / "sim_build",
                     always=True, log_file=folder / "build.log")
        xml = runner.test(test_module=TEST_MODULE, hdl_toplevel=TOP, build_dir=folder / "sim_build", test_dir=folder,
                          testcase=list(cases or CASES), results_xml=str(folder / "results.xml"),
                          extra_env=dict(environment or {}, LOGIC_RESULTS=str(results)), log_file=folder / "sim.log")
        tests, failed = get_results(xml)
    except (RuntimeError, SystemExit, OSError, ValueError) as error:
        raise LogicBenchError("the logic simulation did not run through (%s); see %s" % (error, folder))
    return results, tests, failed


# Training at a corner, for the model and lane benches
TRAINING_CASE = "corner_training"


@dataclass
class Training:
    codes: zf.Codes
    words: list
    blocks: int
    trace: dict
    cpu_seconds: float


def payload_words(words):
    """16-bit flop words, d[0] first, from the 32-bit words of the probe (data[15:0] sent first)."""
    halves = []
    for word in words:
        if not isinstance(word, int) or isinstance(word, bool) or not 0 <= word < 1 << 32:
            raise LogicBenchError("the recorded payload holds %r, not a 32-bit word" % (word,))
        halves += [word & 0xFFFF, word >> 16]
    return halves


def training_result(result):
    """Codes, flop words and trace of a corner's training, with the words checked against PRBS7 (R14)."""
    if not result["passed"]:
        raise LogicBenchError("training on this corner's model failed: %s" % "; ".join(result["misses"]))
    codes = result.get("final_codes")
    if not isinstance(codes, list) or len(codes) != 4 or sum(codes) != zf.UNITS:
        raise LogicBenchError("training reported codes %r" % (codes,))
    words = payload_words(result.get("words") or [])
    if len(words) < 2:
        raise LogicBenchError("training recorded no payload words")
    bits = prbs.unpack_words(words)
    breaks = prbs7_breaks(bits)
    if breaks.size:
        raise LogicBenchError("the recorded payload breaks PRBS7 at %d places, first at bit %d"
                              % (breaks.size, breaks[0]))
    training = result.get("training") or {}
    return zf.Codes(*codes), words, training.get("blocks"), result.get("trace") or {}


def train(response, folder, delay):
    """The RTL trained in Icarus on one corner's model, with the back channel ``delay`` blocks late."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "response.json"
    response.save(path, generator="tunvik.logic_bench.train")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    results, tests, failed = simulate(folder, [TRAINING_CASE],
                                      {"LOGIC_RESPONSE": str(path), "LOGIC_DELAY": str(delay)})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = read_case(results / (TRAINING_CASE + ".json"), TRAINING_CASE)
    if tests != 1:
        raise LogicBenchError("cocotb ran %d tests for the corner's training" % tests)
    codes, words, blocks, trace = training_result(result)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return Training(codes, words, blocks, trace, seconds)


def run_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return ROOT / "build" / "logic"


def main(cases=None):
    unknown = sorted(set(cases or ()) - set(CASES))
    if unknown:
        raise LogicBenchError("no case %s; the cases are %s" % (", ".join(unknown), ", ".join(CASES)))
    folder = run_folder()
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    results_folder, tests, failed = simulate(folder, cases)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    names = [name for name in CASES if not cases or name in cases]
    results = read_results(results_folder, names)
    check_counts(results, tests, failed)
    for name in names:
        result = results[name]
        print("case %s %s%s" % (name, "passed" if result["passed"] else "FAILED",
                                "".join("\n  miss: %s" % miss for miss in result["misses"])))
    print("simulation %.1f CPU s" % seconds, flush=True)

    trace = results.get("nominal_d4", {}).get("trace")
    if trace:
        paths = [folder / TRACE_NAME]
        if os.environ.get("TUNVIK_PLOT_DIR"):
            paths.append(Path(os.environ["TUNVIK_PLOT_DIR"]) / TRACE_NAME)
        plot_trace(trace, paths)

    if cases:
        return
    for name, value in figures(results).items():
        print("%s = %d" % (name, value), flush=True)


if __name__ == "__main__":
    try:
        main(sys.argv[1:] or None)
    except LogicBenchError as error:
        print("logic bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
