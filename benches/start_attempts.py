# =============================================================================
# start_attempts.py  Start sequence attempts, rerun on the benches
# =============================================================================
"""Each attempt is a cerloom.sizing variant of the committed start sequence.
Nominal runs go through the project's runner at the given corners, and the
mismatch runs use the runner's mismatch section with .option seed 1 to N.

    build/venv/bin/python benches/start_attempts.py ATTEMPT [--corner tt,ff] [--benches enable,ac]
    build/venv/bin/python benches/start_attempts.py ATTEMPT --samples 40
"""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cerloom import netlist, sizing, spice  # noqa: E402

WORKERS = 3
POSTS = {"enable": "settle.py", "enable_held": "settle.py", "distortion": "fft.py"}

# -----------------------------------------------------------------------------
# Attempts
# -----------------------------------------------------------------------------
CHANGES = {
    "committed": {},
    "strong_start": dict(gate_boost_units=4, vref_boost_units=8),
    "node_sink_doubled": dict(startup_w=5.7),
    "pmos_l_8": dict(pmos_l=8.0, output_l=8.0, source_l=8.0),
    "wider_switches": dict(start_switch_w=40.0, source_switch_w=40.0),
    "narrow_m1_switch": dict(source_switch_w=4.0),
    "wide_switches": dict(start_switch_w=16.0, source_switch_w=16.0),
}


def attempt(name):
    if name not in CHANGES:
        raise ValueError(f"no attempt {name}; the attempts are {', '.join(CHANGES)}")
    return replace(sizing.Sizing(), **CHANGES[name]).check()


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
# VDD current of each device with EN low, the supply_disabled bench's circuit
LEAKERS = ["P1O", "P1OP", "P1X", "P1XP", "P2C", "P2CP", "P4", "P4P", "S1", "S1P", "S2", "S2P", "PD", "PF", "PB",
           "SDF", "SDB", "PT", "IUP", "LIP", "LKP", "LBP", "SN", "SM1", "SM1P"]


def leak_body(names=LEAKERS):
    devices = netlist.parse(sizing.schematic_text(), "integrator").mos()
    lines = []
    for name in names:
        vector = f"@m.xdut.x{name.lower()}.msky130_fd_pr__{devices[name].kind}_01v8_lvt[id]"
        lines.append(f"let i_{name.lower()} = abs({vector}) * 1e9")
        lines.append(f'echo "leak_{name.lower()}_na = $&i_{name.lower()}"')
    return body("supply_disabled").replace(".control\nop\n", ".control\nop\n" + "\n".join(lines) + "\n")


def body(bench):
    if bench == "disabled_leaks":
        return leak_body()
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    return text.split("\n", 1)[1].rsplit(".end", 1)[0]


def run(name, bench, corner, folder, seed=None):
    """{bench.figure: value} of one bench on one attempt."""
    folder.mkdir(parents=True, exist_ok=True)
    schematic = folder / "integrator.spice"
    schematic.write_text(sizing.schematic_text(attempt(name)))
    printed = spice.run(f"* {name}, {bench}", f'.include "{schematic}"\n{body(bench)}',
                        spice.project_corners()[corner], folder, seed=seed)
    if bench in POSTS:
        post = subprocess.run([sys.executable, str(ROOT / "benches" / POSTS[bench])], capture_output=True, text=True,
                              env=os.environ | {"SIGNOFF_DIR": str(folder)})
        if post.returncode != 0:
            raise spice.SimulationError(post.stderr.strip() or f"{POSTS[bench]} failed in {folder}")
        printed |= spice.figures(post.stdout)
    return {f"{bench}.{key}": value for key, value in printed.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rerun one start sequence attempt on the benches.")
    parser.add_argument("attempt", choices=sorted(CHANGES))
    parser.add_argument("--corner", default="tt,ss,ff,sf,fs")
    parser.add_argument("--benches", default="enable,supply_disabled")
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples of the enable bench at tt")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "start_attempts")
    arguments = parser.parse_args(argv)

    if arguments.samples:
        jobs = [("enable", "tt", seed) for seed in range(1, arguments.samples + 1)]
    else:
        jobs = [(bench, corner, None) for bench in arguments.benches.split(",")
                for corner in arguments.corner.split(",")]

    def one(job):
        bench, corner, seed = job
        folder = arguments.folder / arguments.attempt / f"{bench}_{corner}" / (f"seed{seed}" if seed else "nominal")
        try:
            return job, run(arguments.attempt, bench, corner, folder, seed)
        except spice.SimulationError as error:
            return job, error

    failed = False
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(one, jobs))
    for (bench, corner, seed), found in results:
        where = f"{arguments.attempt} {bench} {corner}" + (f" seed {seed}" if seed else "")
        if isinstance(found, Exception):
            print(f"{where}: {found}", file=sys.stderr)
            failed = True
        else:
            print(f"{where}: " + ", ".join(f"{key} = {value:.4g}" for key, value in found.items()))
    if arguments.samples:
        values = [found["enable.settle_us"] for _, found in results
                  if not isinstance(found, Exception) and "enable.settle_us" in found]
        if values:
            print(f"{arguments.attempt} enable.settle_us over {len(values)} samples: {min(values):.4g} to "
                  f"{max(values):.4g} us, {sum(value <= 50 for value in values)} within 50 us")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
