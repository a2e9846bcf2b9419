"""Chain benches outside the sign-off command, for design work and the datasheet plots."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

from . import bench, chain, kit, measure

BUILD = Path(os.environ.get("GURLOCK_RUN", chain.ROOT / "build" / "run"))


def bench_process(bench, corner, folder, options=()):
    """Run one bench of this module as a process of its own, its run folders under folder.

    Returns the figures that it printed, its whole output, and the reason that it failed (the last
    line of its error output) or None.
    """
    command = [sys.executable, "-m", "gurlock.run", bench, "--corner", corner, *options]
    environment = dict(os.environ, GURLOCK_RUN=str(folder))
    result = subprocess.run(command, cwd=chain.ROOT, env=environment, capture_output=True,
                            text=True)
    try:
        figures = measure.read_figures(result.stdout)
    except measure.MeasureError as error:
        return {}, result.stdout, str(error)
    if result.returncode != 0:
        return figures, result.stdout, (result.stderr.strip().splitlines() or ["no message"])[-1]
    return figures, result.stdout, None


def plot_recover(folder, image, vdd):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = measure.read_wrdata(folder / "recover.txt")
    time = data["time"]
    shown = time > time[-1] - 40e-9
    figure, (pins, clock) = plt.subplots(2, 1, sharex=True, figsize=(7, 4), dpi=100)
    pins.plot(1e9 * time[shown], 1e3 * (data["v(inp)"] - data["v(inn)"])[shown], lw=0.8)
    pins.set_ylabel("pins (mV)")
    clock.plot(1e9 * time[shown], data["v(clk_out)"][shown], lw=0.8, color="tab:red")
    clock.axhline(vdd / 2, color="gray", lw=0.5)
    clock.set_ylabel("clk_out (V)")
    clock.set_xlabel("time (ns)")
    figure.suptitle(f"Comb at the pins and recovered clock, {folder.name}, div1 extracted")
    figure.tight_layout()
    image.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(image)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run one Gurlock chain bench at one corner")
    parser.add_argument("bench", choices=sorted(bench.BENCHES))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--detune", type=float, default=0.0, help="comb detuning in percent")
    parser.add_argument("--plot", type=Path, help="PNG of the recover run")
    arguments = parser.parse_args(argv)

    folder = BUILD / arguments.bench / arguments.corner
    if arguments.bench in ("detune", "div1", "preamp"):
        folder = folder.with_name(f"{arguments.corner}_{arguments.detune:+.1f}")
    # the div1 and preamp benches include the rest themselves, as signoff/div1.toml and
    # signoff/preamp.toml list their cells
    cells = {"div1": ("gurlock_div1",),
             "preamp": ("gurlock_preamp", "gurlock_div1")}.get(arguments.bench, kit.LEAF_CELLS)
    corner = kit.prepare(arguments.corner, folder, arguments.seed, arguments.mismatch, cells)
    os.environ["SIGNOFF_DETUNE_PCT"] = str(arguments.detune)
    print(f"{arguments.bench}: corner {corner.name} in {folder}", flush=True)
    try:
        bench.BENCHES[arguments.bench](corner)
        if arguments.plot and arguments.bench == "recover":
            plot_recover(folder, arguments.plot, corner.vdd)
            print(f"recover: plot written to {arguments.plot}", flush=True)
    except (chain.SimulationError, measure.MeasureError) as error:
        print(f"{arguments.bench} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
