import argparse
import os
import shutil
import statistics
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
THREAD_LIMITS = ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS")


def main():
    parser = argparse.ArgumentParser(description="Time the main job, the sizing of a specification, on one core.")
    parser.add_argument("--spec", type=Path, default=ROOT / "specs" / "gmc_lpf.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "bench")
    parser.add_argument("--runs", type=int, default=5)
    arguments = parser.parse_args()
    command = [sys.executable, "-m", "zarif_sizer.cli", "size", str(arguments.spec), "--out", str(arguments.out)]
    if shutil.which("taskset"):
        command = ["taskset", "-c", "0", *command]
    # the package runs from this tree, as in the Makefile's RUN
    environment = dict(os.environ, PYTHONPATH=str(ROOT), **{name: "1" for name in THREAD_LIMITS})
    seconds = []
    for run in range(1, arguments.runs + 1):
        start = time.perf_counter()
        subprocess.run(command, cwd=ROOT, env=environment, stdout=subprocess.DEVNULL, check=True)
        seconds.append(time.perf_counter() - start)
        print(f"run {run}: {seconds[-1]:.2f} s", flush=True)
    print(f"median of {arguments.runs} runs: {statistics.median(seconds):.2f} s")


if __name__ == "__main__":
    main()
