#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_speed.py  CPU time per input edge, model against a toggle
# ----------------------------------------------------------------------------

import argparse
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[1]
MODEL_SV = ROOT / "model" / "rfd_div2.sv"
SPEED_SV = ROOT / "model" / "speed_rfd_div2.sv"

DEVICES  = {"clock": 0, "toggle": 1, "model": 2}
TIMEOUT_S = 600


class SpeedError(Exception):
    pass


def compile_device(device, edges, params, folder):
    binary = folder / f"speed_{device}.vvp"
    command = ["iverilog", "-g2012", "-I", str(params),
               f"-Pspeed_rfd_div2.DEVICE={DEVICES[device]}", f"-Pspeed_rfd_div2.EDGES={edges}",
               "-o", str(binary), str(MODEL_SV), str(SPEED_SV)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    if result.returncode != 0:
        raise SpeedError(f"iverilog failed for the {device} run: {result.stderr.strip()[:300]}")
    return binary


def toggles_of(text):
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if name.strip() == "toggles":
            return int(value)
    raise SpeedError("the run printed no toggle count")


def cpu_seconds(binary):
    """User and system CPU of one vvp run, and its output toggle count."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise SpeedError(f"{binary.name} ran over {TIMEOUT_S} s") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        raise SpeedError(f"{binary.name} exited with {result.returncode}")
    spent = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return spent, toggles_of(result.stdout)


def main():
    parser = argparse.ArgumentParser(description="CPU time per input edge of rfd_div2.")
    parser.add_argument("--params", type=Path, default=ROOT / "tests" / "cases",
                        help="folder holding rfd_div2_params.svh")
    parser.add_argument("--edges", type=int, default=1000000)
    parser.add_argument("--repeats", type=int, default=5,
                        help="runs of each binary; the least CPU time counts")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "model-speed")
    args = parser.parse_args()
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SpeedError(f"{tool} is not installed")
    if not (args.params / "rfd_div2_params.svh").is_file():
        raise SpeedError(f"no rfd_div2_params.svh in {args.params}")
    args.out.mkdir(parents=True, exist_ok=True)

    # Other load on the machine only adds time, so the least of the runs counts.
    spent = {}
    for device in DEVICES:
        binary = compile_device(device, args.edges, args.params, args.out)
        runs = [cpu_seconds(binary) for _ in range(args.repeats)]
        spent[device] = min(seconds for seconds, _ in runs)
        toggles = runs[0][1]
        if device != "clock" and toggles < args.edges - 10:
            raise SpeedError(f"the {device} run toggled {toggles} times on {args.edges} edges")

    per_edge = {device: 1e6 * seconds / args.edges for device, seconds in spent.items()}
    print(f"edges = {args.edges}")
    for device in DEVICES:
        print(f"{device}_us_per_edge = {per_edge[device]:.3f}")
    print(f"run_ratio = {per_edge['model'] / per_edge['toggle']:.2f}")
    added = per_edge["toggle"] - per_edge["clock"]
    if added <= 0:
        raise SpeedError("the toggle run took no more CPU than the clock alone")
    print(f"added_ratio = {(per_edge['model'] - per_edge['clock']) / added:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SpeedError, subprocess.TimeoutExpired) as error:
        print(f"model_speed: {error}", file=sys.stderr)
        sys.exit(1)
