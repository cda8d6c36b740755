"""Model bench: the block deck's pulses, the link model, its bound, the RTL trained on it and the onset rows."""

import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tunvik import ami, bound, logic_bench, model, onset, prbs, pulses, spice, zf
from tunvik import eye as eyes
from tunvik import lane as transistors

DELAYS = (0, 1, 4)
TRAINING_DELAY = 4


@dataclass
class Corner:
    pulses: object
    response: model.Response
    matrix: np.ndarray
    training: object
    at_codes: object = None


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime


def clamp_spare(codes):
    """Units between the codes and the nearest clamp that binds them, the smallest of the four."""
    return min(zf.POST_MAX - codes.post, min(zf.PRE_MAX, zf.POST_MAX - codes.post) - codes.pre,
               codes.main - zf.MAIN_MIN, codes.null)


def build(header, netlist, folder, jobs=pulses.JOBS, superpose=False):
    """Pulses from the block deck, the model's response and its cursor matrix."""
    found = pulses.measure(header, netlist, Path(folder) / "pulse", jobs=jobs, superpose=superpose)
    response = model.Response.from_pulses(found)
    return found, response, bound.cursor_matrix(response)


def train(header, netlist, folder, jobs=pulses.JOBS, superpose=False):
    """The corner's model, and the RTL trained on it in cocotb with the back channel D = 4 blocks late."""
    found, response, matrix = build(header, netlist, folder, jobs, superpose)
    spice.progress("training: started")
    training = logic_bench.train(response, Path(folder) / "training", TRAINING_DELAY)
    spice.progress("training: ended, %.1f CPU s" % training.cpu_seconds)
    return Corner(found, response, matrix, training)


def report_training(corner):
    codes = corner.training.codes
    for name in ("pre", "main", "post", "null"):
        spice.figure("code_" + name, getattr(codes, name))
    spice.figure("clamp_spare", clamp_spare(codes))
    spice.figure("training_blocks", corner.training.blocks)
    for tap in zf.TAPS:
        for cursor, value in zip((-1, 0, 1), corner.pulses.cursors(tap, -1, 1)):
            spice.figure("pulse_%s_%s_uv" % (tap, transistors.cursor_name(cursor)), value * 1e6)
    eigenvalues = np.linalg.eigvals(corner.matrix)
    spice.figure("eigenvalue_max_mv", float(np.max(eigenvalues.real)))
    spice.figure("eigenvalue_min_mv", float(np.min(eigenvalues.real)))


def run(header, netlist, folder):
    corner = train(header, netlist, folder, superpose=True)
    report_training(corner)
    pulses.report_early(corner.pulses)
    pulses.report_superposition(corner.pulses)

    # onset rows
    found = {delay: onset.onset(corner.response, delay) for delay in DELAYS}
    for delay in DELAYS:
        spice.figure("bound_d%d" % delay, found[delay].bound)
        spice.figure("onset_d%d" % delay, found[delay].onset)
        spice.figure("onset_ratio_d%d" % delay, found[delay].ratio)
    spice.figure("default_shift", onset.default_shift([corner.matrix]))
    spice.figure("cpu_minutes", cpu_seconds() / 60)
    return corner, found


def model_eye(found, result):
    """The model's far-end eye on the pulses ``found``, at the lane's codes and bits, measured as the
    transistor eye is."""
    sent = transistors.PREAMBLE + transistors.PRBS_BITS
    bits = result.bits[:sent]
    time, volts = model.waveform(found, result.codes[:3], bits)
    return eyes.measure(time, volts, transistors.UI, bits, skip=transistors.PREAMBLE)


def eye_ratio(estimate, measured):
    """An estimate's eye height (the model's or the AMI run's) over the transistors', which needs an open
    transistor eye."""
    if not measured.height > 0:
        raise spice.SimulationError("the transistor eye is closed (%.4g V), so the estimate has nothing to match"
                                    % measured.height)
    return estimate.height / measured.height


def model_gap_mv(estimate, measured):
    """The model's eye height less the transistors' at the same codes and bits, in mV."""
    heights = []
    for eye in (estimate, measured):
        height = getattr(eye, "height", None)
        if isinstance(height, bool) or not isinstance(height, (int, float, np.floating)) or not np.isfinite(height):
            raise spice.SimulationError("an eye height of %r leaves the model's gap unknown" % (height,))
        heights.append(float(height))
    return (heights[0] - heights[1]) * 1e3


# The driver's four mux windows, each carrying every fourth bit from the first one sent
WINDOWS = 4


def window_heights(time, volts, eye, bits, skip, ui=transistors.UI):
    """Eye height of each mux window's bits at the eye's own sampling phase, in V.

    Bit n of ``bits`` leaves in window n mod 4. The bits from ``skip`` on are
    judged, sampled where ``eye`` (a tunvik.eye measurement of this waveform)
    put its sampling phase, so the lowest of the four is the eye's own height.
    """
    try:
        time = np.asarray(time, dtype=float)
        volts = np.asarray(volts, dtype=float)
        bits = np.asarray(bits)
        moment = float(eye.alignment.origin) + ui * (skip + float(eye.sampling_phase))
    except (AttributeError, TypeError, ValueError) as error:
        raise spice.SimulationError("cannot place the windows' samples: %s" % error)
    if time.ndim != 1 or time.shape != volts.shape or not np.all(np.isfinite(volts)) or not np.isfinite(moment):
        raise spice.SimulationError("the waveform for the windows' heights is not a finite record")
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise spice.SimulationError("the bits for the windows' heights are not 0 and 1")
    judged = np.arange(skip, bits.size)
    instants = moment + ui * (judged - skip)
    if judged.size == 0 or instants[0] < time[0] or instants[-1] > time[-1]:
        raise spice.SimulationError("the judged bits lie outside the waveform")
    samples = np.interp(instants, time, volts)
    heights = []
    for window in range(WINDOWS):
        mine = judged % WINDOWS == window
        ones, zeros = mine & (bits[judged] == 1), mine & (bits[judged] == 0)
        if not ones.any() or not zeros.any():
            missing = "one" if not ones.any() else "zero"
            raise spice.SimulationError("window %d sends no %s among the judged bits" % (window, missing))
        heights.append(float(samples[ones].min() - samples[zeros].max()))
    return heights


def window_widths(time, volts, origin, bits, skip, ui=transistors.UI):
    """Each mux window's width from the zero crossings of a waveform, in s.

    Bit n starts at origin + n UI and leaves in window n mod 4. Every change
    of bit from ``skip`` on must cross zero within half a UI of its boundary,
    and each window's start is the mean offset of its crossings. A window is as
    wide as the next window's start less its own, plus a UI, so a delay common
    to every crossing drops out.
    """
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    bits = np.asarray(bits)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2 or not np.all(np.isfinite(volts)):
        raise spice.SimulationError("the waveform for the windows' widths is not a finite record")
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)) or not np.isfinite(origin):
        raise spice.SimulationError("the bits or the origin for the windows' widths are not usable")
    offsets = [[] for _ in range(WINDOWS)]
    for bit in range(max(1, skip + 1), bits.size):
        if bits[bit] == bits[bit - 1]:
            continue
        boundary = origin + bit * ui
        inside = np.flatnonzero((time >= boundary - ui / 2) & (time <= boundary + ui / 2))
        if inside.size < 2:
            raise spice.SimulationError("no waveform around the boundary of bit %d" % bit)
        values = volts[inside]
        turns = np.flatnonzero(np.sign(values[:-1]) != np.sign(values[1:]))
        if turns.size == 0:
            raise spice.SimulationError("bit %d changes without a zero crossing within half a UI" % bit)
        turn = inside[turns[np.argmin(np.abs(time[inside[turns]] - boundary))]]
        crossing = time[turn] - volts[turn] * (time[turn + 1] - time[turn]) / (volts[turn + 1] - volts[turn])
        offsets[bit % WINDOWS].append(crossing - boundary)
    if any(not found for found in offsets):
        raise spice.SimulationError("a window has no change of bit to time it by")
    starts = [float(np.mean(found)) for found in offsets]
    return [ui + starts[(window + 1) % WINDOWS] - starts[window] for window in range(WINDOWS)]


def lane(header, netlist, folder):
    """The model bench's training, then the whole transistor lane with the trained codes and words."""
    trained = {}

    def prepare(solvable, where, jobs):
        corner = train(header, solvable, where, jobs)

        # A tap's pulse per unit moves with its code, so the model's eye takes pulses at the trained codes
        corner.at_codes = pulses.measure(header, solvable, Path(where) / "pulse_trained", jobs=jobs,
                                         codes=corner.training.codes, fallback=corner.pulses)
        trained["corner"] = corner
        return corner.pulses, corner.training.codes, corner.training.words

    result = transistors.run(header, netlist, folder, prepare=prepare)
    corner = trained["corner"]
    result.cpu.update(corner.pulses.runs)
    result.cpu.update({"trained_" + name: seconds for name, seconds in corner.at_codes.runs.items()})
    result.cpu["training"] = corner.training.cpu_seconds
    transistors.report(result, folder)
    spice.figure("training_blocks", corner.training.blocks)

    estimate = model_eye(corner.at_codes, result)
    spice.figure("model_eye_height_mv", estimate.height * 1e3)
    spice.figure("model_eye_width_ui", estimate.width)
    spice.figure("model_eye_width_zero_ui", estimate.width_zero)
    spice.figure("model_eye_ratio", eye_ratio(estimate, result.eye))
    spice.figure("model_gap_mv", model_gap_mv(estimate, result.eye))

    # the gap window by window, each eye at its own best phase
    sent = transistors.PREAMBLE + transistors.PRBS_BITS
    time, volts = model.waveform(corner.at_codes, result.codes[:3], result.bits[:sent])
    modelled = window_heights(time, volts, estimate, result.bits[:sent], transistors.PREAMBLE)
    measured = window_heights(result.time, result.far, result.eye, result.bits[:sent], transistors.PREAMBLE)
    for window, (mine, theirs) in enumerate(zip(modelled, measured)):
        spice.figure("window%d_eye_height_mv" % window, theirs * 1e3)
        spice.figure("model_gap_window%d_mv" % window, (mine - theirs) * 1e3)

    # each window's width at the near end, where the channel has not yet smeared the crossings
    near = eyes.align(result.time, result.near, transistors.UI, result.bits[:sent], skip=transistors.PREAMBLE)
    widths = window_widths(result.time, result.near, near.origin, result.bits[:sent], transistors.PREAMBLE)
    for window, width in enumerate(widths):
        spice.figure("window%d_near_width_ps" % window, width * 1e12)

    # the same model on the pulses that trained it
    nominal = model_eye(corner.pulses, result)
    spice.figure("model_nominal_eye_height_mv", nominal.height * 1e3)
    spice.figure("model_nominal_gap_mv", model_gap_mv(nominal, result.eye))

    # the IBIS-AMI run at the same codes and bits
    run = ami.lane_eye(header, netlist, folder, result.codes[:3], result.bits)
    spice.figure("ami_eye_height_mv", run.eye.height * 1e3)
    spice.figure("ami_eye_width_ui", run.eye.width)
    spice.figure("ami_eye_width_zero_ui", run.eye.width_zero)
    spice.figure("ami_eye_ratio", eye_ratio(run.eye, result.eye))
    transistors.draw(result, folder)
    return result, estimate


# Post sweep

SWEEP_STEPS = (-2, -1, 0, 1, 2)


def sweep_steps(text):
    """Post steps from a comma list such as "-2,-1,0,1,2", or the default for an empty one."""
    if not text or not text.strip():
        return SWEEP_STEPS
    try:
        steps = tuple(int(item) for item in text.split(","))
    except ValueError:
        raise spice.SimulationError("the post steps %r are not a comma list of whole units" % text)
    if len(set(steps)) != len(steps):
        raise spice.SimulationError("the post steps %r repeat a step" % text)
    return steps


def swept_codes(codes, step):
    """The trained codes with post moved by ``step`` units and null taking up the change."""
    post, null = codes.post + step, codes.null - step
    if not 0 <= post <= zf.POST_MAX or not 0 <= null < 64:
        raise spice.SimulationError("post %d with null %d lies outside the driver's codes" % (post, null))
    return zf.Codes(codes.pre, codes.main, post, null)


def step_name(step):
    return "m%d" % -step if step < 0 else "p%d" % step if step > 0 else "0"


def best_step(heights):
    """The step of the highest eye, from a mapping of step to height, which must hold every step."""
    if not heights or any(not np.isfinite(value) for value in heights.values()):
        raise spice.SimulationError("the sweep's heights are missing or not finite: %r" % (heights,))
    return max(heights, key=lambda step: heights[step])


def post_sweep(header, netlist, folder, steps=SWEEP_STEPS):
    """The lane bench's training, then its PRBS run at post moved by each step, side by side.

    Main and pre keep their trained values and null keeps the total at 128.
    Every run sends the trained words and is measured as the lane bench's is.
    """
    lane = transistors.Lane(header, netlist, folder)
    jobs = transistors.JOBS
    with ThreadPoolExecutor(max_workers=2) as pool:
        settled = pool.submit(lambda: (lane.train_clock(), lane.settle()))
        trained = pool.submit(train, header, lane.netlist, lane.folder, max(1, jobs - 1))
        settled.result()
        corner = trained.result()
    codes = corner.training.codes
    runs = {step: swept_codes(codes, step) for step in steps}

    # Run words and timing as the lane bench's PRBS run
    sent = transistors.PREAMBLE + transistors.PRBS_BITS
    stop = lane.first_capture + transistors.LATENCY_ALLOWANCE + (sent + 4) * transistors.UI
    words = [int(word) for word in corner.training.words]
    if len(words) < transistors.run_count(stop, lane.first_capture):
        raise spice.SimulationError("%d trained words, the run needs %d"
                                    % (len(words), transistors.run_count(stop, lane.first_capture)))
    bits = prbs.unpack_words(words)

    # The first start runs the driver bench's point, which every start would otherwise run at once
    lane.bench_common_mode = transistors.bench_common_mode(header, lane.netlist, lane.folder / "driver_bench_op")

    def one(step):
        time, data = lane.run_words("prbs_post_" + step_name(step), words, runs[step], stop)
        return eyes.measure(time, data[:, 0], transistors.UI, bits[:sent], skip=transistors.PREAMBLE,
                            launch=lane.first_capture)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        found = dict(zip(steps, pool.map(one, steps)))

    for name in ("pre", "main", "post", "null"):
        spice.figure("code_" + name, getattr(codes, name))
    for step in steps:
        eye = found[step]
        spice.figure("sweep_%s_post" % step_name(step), runs[step].post)
        spice.figure("sweep_%s_eye_height_mv" % step_name(step), eye.height * 1e3)
        spice.figure("sweep_%s_eye_width_ui" % step_name(step), eye.width)
        spice.figure("sweep_%s_bit_errors" % step_name(step), eye.bit_errors)
    spice.figure("sweep_best_post", runs[best_step({step: eye.height for step, eye in found.items()})].post)
    spice.figure("cpu_minutes", cpu_seconds() / 60)
    return codes, found


def main():
    header, netlist, folder = spice.environment()
    run(header, netlist, folder)


def sweep_main():
    header, netlist, folder = spice.environment()
    post_sweep(header, netlist, folder, sweep_steps(os.environ.get("TUNVIK_SWEEP_STEPS")))


def lane_main():
    header, netlist, folder = spice.environment()
    lane(header, netlist, folder)


if __name__ == "__main__":
    try:
        {"lane": lane_main, "post-sweep": sweep_main}.get(" ".join(sys.argv[1:]), main)()
    except spice.SimulationError as error:
        print("bench model failed: %s" % error, file=sys.stderr)
        sys.exit(1)
