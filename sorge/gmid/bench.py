"""Times a full build of each kit's tables in a scratch folder: wall time, points per
second and the peak memory of the build and of its largest ngspice run."""

import resource
import sys
import tempfile
import time

from sorge.gmid import build, sweep
from sorge.kits import load_kit

KITS = ("ihp-sg13g2", "sky130A")


def main(argv=None):
    names = (argv if argv is not None else sys.argv[1:]) or KITS
    print(f"gm/ID table build on {build.workers()} cores")
    print(f"{'kit':12s} {'tables':>6s} {'points':>9s} {'seconds':>8s} {'points/s':>9s}")
    total_points = total_seconds = 0.0
    with tempfile.TemporaryDirectory(prefix="sorge-tables-") as root:
        for name in names:
            kit = load_kit(name)
            runs = sweep.runs(kit)
            points = len(runs) * sweep.grid(kit).points
            start = time.monotonic()
            build.build_kits([kit], root=root, force=True)
            seconds = time.monotonic() - start
            total_points += points
            total_seconds += seconds
            print(f"{name:12s} {len(runs):6d} {points:9d} {seconds:8.1f} {points / seconds:9.0f}")
    print(f"{'both':12s} {'':6s} {int(total_points):9d} {total_seconds:8.1f} {total_points / total_seconds:9.0f}")
    own = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024
    child = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024
    print(f"peak memory: builder {own:.0f} MiB, largest ngspice run {child:.0f} MiB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
