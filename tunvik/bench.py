"""Entry point of the command benches: python3 -m tunvik.bench NAME."""

import importlib
import resource
import sys

from tunvik.spice import SimulationError

# The lane bench is the model bench's training followed by the whole transistor lane
BENCHES = {
    "channel": ("tunvik.channel_bench", "main"),
    "clock": ("tunvik.clock_bench", "main"),
    "clockpath": ("tunvik.clockpath_bench", "main"),
    "comparator": ("tunvik.detector_bench", "comparator_main"),
    "detector": ("tunvik.detector_bench", "main"),
    "driver": ("tunvik.driver_bench", "main"),
    "flow": ("tunvik.flow_bench", "main"),
    "ibis": ("tunvik.ibis", "main"),
    "lane": ("tunvik.model_bench", "lane_main"),
    "logic": ("tunvik.logic_bench", "main"),
    "model": ("tunvik.model_bench", "main"),
    "pulse": ("tunvik.pulses", "main"),
    "serial": ("tunvik.serial_bench", "main"),
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print("usage: python3 -m tunvik.bench {%s}" % "|".join(sorted(BENCHES)), file=sys.stderr)
        return 2
    module, function = BENCHES[argv[1]]
    try:
        getattr(importlib.import_module(module), function)()
    except SimulationError as error:
        print("bench %s failed: %s" % (argv[1], error), file=sys.stderr)
        return 1
    finally:
        print("bench %s: %.1f CPU s" % (argv[1], cpu_seconds()), flush=True)
    return 0


def cpu_seconds():
    """User and system time of this process and of every child it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


if __name__ == "__main__":
    sys.exit(main(sys.argv))
