import argparse
import os
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from nanoquad import tables


def main(argv=None):
    parser = argparse.ArgumentParser(description="wall time of `nanoquad size` with warm tables")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--repeats", type=int, default=3)
    arguments = parser.parse_args(argv)

    # Warm tables only: a missing or stale one stops the benchmark rather than being swept inside it
    kit, conditions = tables.corners()
    for device in tables.grids():
        for corner in conditions:
            tables.load(device, corner)

    cores = sorted(os.sched_getaffinity(0))[:arguments.workers]
    pin = ["taskset", "-c", ",".join(str(core) for core in cores)] if shutil.which("taskset") else []
    times = []
    with tempfile.TemporaryDirectory() as scratch:
        for run in range(arguments.repeats):
            folder = Path(scratch) / f"run{run}"
            command = pin + [sys.executable, "-m", "nanoquad.cli", "size", "--workers", str(arguments.workers),
                             "--sizing", str(folder / "vco.sizing.toml"), "--predictions", str(folder / "vco.json"),
                             "--runs", str(folder / "runs")]
            folder.mkdir()
            started = time.monotonic()
            done = subprocess.run(command, capture_output=True, text=True)
            times.append(time.monotonic() - started)
            if done.returncode != 0:
                raise SystemExit(f"nanoquad size failed:\n{done.stderr}")
    print(f"nanoquad size, warm tables, {arguments.workers} workers on cores {cores or 'any'}: "
          f"{min(times):.1f} s best, {max(times):.1f} s worst of {arguments.repeats}")


if __name__ == "__main__":
    main()
