"""Entry point of the command benches: python3 -m tunvik.bench NAME."""

import importlib
import sys

from tunvik.spice import SimulationError

BENCHES = {
    "channel": "tunvik.channel_bench",
    "clockpath": "tunvik.clockpath_bench",
    "driver": "tunvik.driver_bench",
    "lane": "tunvik.lane",
    "logic": "tunvik.logic_bench",
    "model": "tunvik.model_bench",
    "serial": "tunvik.serial_bench",
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print("usage: python3 -m tunvik.bench {%s}" % "|".join(sorted(BENCHES)), file=sys.stderr)
        return 2
    module = importlib.import_module(BENCHES[argv[1]])
    try:
        module.main()
    except SimulationError as error:
        print("bench %s failed: %s" % (argv[1], error), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
