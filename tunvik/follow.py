"""Bench logs while signoff runs them: python3 -m tunvik.follow signoff sim CONFIG BENCH ... --out FOLDER.

signoff keeps a command bench's output in command.log under the --out folder
and shows it only once the bench ends, so a lane would show nothing for
minutes. We echo the log's new lines with the time of day while the command
runs, and keep its exit status for make. Figure lines stay out, since signoff
prints every figure at the end.
"""

import re
import subprocess
import sys
import time
from pathlib import Path

LOG = "command.log"
POLL_SECONDS = 1.0
FIGURE = re.compile(r"^\s*[A-Za-z_]\w*\s*=\s*\S+\s*$")


def out_folder(command):
    """The --out folder of a signoff sim command line."""
    for index, word in enumerate(command):
        if word == "--out" and index + 1 < len(command):
            return Path(command[index + 1])
        if word.startswith("--out="):
            return Path(word[len("--out="):])
    raise ValueError("the command names no --out folder, so there is no log to follow")


def label(log, folder):
    """Bench and point of a log, such as lane/tt_wire_1.0."""
    parts = log.parent.relative_to(folder).parts
    return "/".join(parts[1:] if parts[:1] == ("spec",) else parts)


class Follower:
    """New whole lines of the logs that a run writes under its folder after it starts."""

    def __init__(self, folder, started, show=print):
        self.folder = Path(folder)
        self.started = started
        self.show = show
        self.offsets = {}

    def poll(self):
        for log in sorted(self.folder.glob("**/" + LOG)):
            try:
                status = log.stat()
                # signoff empties the folder at its start, so an older log is the last run's
                if status.st_mtime < self.started:
                    continue
                key = (log, status.st_ino)
                with open(log, "rb") as handle:
                    handle.seek(self.offsets.get(key, 0))
                    text = handle.read()
            except OSError:
                continue
            end = text.rfind(b"\n") + 1
            self.offsets[key] = self.offsets.get(key, 0) + end
            for line in text[:end].decode(errors="replace").splitlines():
                if line.strip() and not FIGURE.match(line):
                    self.show("%s %s | %s" % (time.strftime("%H:%M:%S"), label(log, self.folder), line))


def follow(command, poll_seconds=POLL_SECONDS, show=print):
    """Run the command, echo its bench's log while it runs, and return its exit status."""
    folder = out_folder(command)
    follower = Follower(folder, time.time() - 1, show)
    process = subprocess.Popen(command)
    try:
        while process.poll() is None:
            time.sleep(poll_seconds)
            follower.poll()
    except KeyboardInterrupt:
        process.wait()
        raise
    follower.poll()
    # a command killed by a signal exits as a shell reports it
    return process.returncode if process.returncode >= 0 else 128 - process.returncode


def main(argv):
    if not argv:
        print("usage: python3 -m tunvik.follow signoff sim CONFIG BENCH ... --out FOLDER", file=sys.stderr)
        return 2
    try:
        return follow(argv, show=lambda line: print(line, flush=True))
    except (ValueError, OSError) as error:
        print("follow: %s" % error, file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
