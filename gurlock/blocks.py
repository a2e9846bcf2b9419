"""Each block's shortest bench once at every corner and crossing, as one table."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import chain, kit, measure
from .chain import ROOT

BENCHES = ("preamp", "preamp_input", "retimer", "cml2cmos", "rings", "div1_range", "div2_range",
           "div3_range")

# the figures of each bench that the table shows, with their printed names
SHOWN = {
    "preamp": ("gain_800", "inj_gate_mv"),
    "preamp_input": ("zin_ohm", "rin_parallel_ohm", "cin_parallel_ff"),
    "retimer": ("duty_pct", "retime_margin_ps"),
    "cml2cmos": ("duty_pct", "delay_ps", "shifted_duty_pct", "power_converter_mw", "standby_na"),
    "rings": ("div1_f_code0_mhz", "div1_f_code15_mhz", "div1_step_max_pct",
              "div2_step_max_pct", "div3_step_max_pct"),
    "div1_range": ("div1_code", "div1_free_vs_nominal_pct", "div1_lock_low_pct", "div1_lock_high_pct"),
    "div2_range": ("div2_code", "div2_free_vs_nominal_pct", "div2_lock_low_pct", "div2_lock_high_pct"),
    "div3_range": ("div3_code", "div3_free_vs_nominal_pct", "div3_lock_low_pct", "div3_lock_high_pct"),
}

# floors of the lock range, in percent of the injection either side (architecture, Budgets)
FLOORS = {"div1_range": 4.4, "div2_range": 30.0, "div3_range": 30.0}


class BlockError(Exception):
    pass


def parse(text, bench):
    """The figures a bench printed; a missing or non-finite shown figure is an error."""
    try:
        return measure.read_figures(text, SHOWN[bench])
    except measure.MeasureError as error:
        raise BlockError(f"{bench}: {error}") from None


def short(figures, bench):
    """True where a lock range falls short of its floor on either side."""
    if bench not in FLOORS:
        return False
    name = bench.split("_")[0]
    low, high = figures[f"{name}_lock_low_pct"], figures[f"{name}_lock_high_pct"]
    return -low < FLOORS[bench] or high < FLOORS[bench]


def run(bench, corner, folder):
    here = kit.write_setup(corner, folder / bench / corner)
    deck = here / f"{bench}.sp"
    try:
        deck.write_text(kit.block_deck(kit.DECKS / f"{bench}.sp"))
    except FileNotFoundError as error:
        raise BlockError(f"{bench} at {corner}: {error}") from None
    with open(here / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=here, stdout=log,
                                stderr=subprocess.STDOUT)
    text = (here / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise BlockError(f"{bench} at {corner}: ngspice exited {result.returncode}")
    try:
        chain.check_log(text, deck)
    except chain.SimulationError as error:
        raise BlockError(f"{bench} at {corner}: {error}") from None
    return parse(text, bench)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block benches at every corner and crossing")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once")
    parser.add_argument("--corners", nargs="*", default=list(kit.corners()))
    parser.add_argument("--benches", nargs="*", default=list(BENCHES))
    parser.add_argument("--folder", default=str(ROOT / "build" / "blocks-full"))
    arguments = parser.parse_args(argv)

    folder = Path(arguments.folder)
    work = [(bench, corner) for corner in arguments.corners for bench in arguments.benches]
    print(f"blocks-full: {len(work)} block runs, {arguments.jobs} at once", flush=True)
    results, failures = {}, {}
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {key: pool.submit(run, *key, folder) for key in work}
        for key, future in futures.items():
            try:
                results[key] = future.result()
                print(f"blocks-full: {key[0]} at {key[1]} done", flush=True)
            except BlockError as error:
                failures[key] = str(error)
                print(f"blocks-full: FAILED {error}", flush=True)

    status = 0
    for bench in arguments.benches:
        names = SHOWN[bench]
        print(f"\n{bench}")
        print("| corner | " + " | ".join(names) + " |")
        print("|---|" + "---|" * len(names))
        for corner in arguments.corners:
            key = (bench, corner)
            if key in failures:
                print(f"| {corner} | run failed: {failures[key]} |")
                status = 1
                continue
            figures = results[key]
            mark = " (short)" if short(figures, bench) else ""
            status |= bool(mark)
            print(f"| {corner}{mark} | " + " | ".join(f"{figures[name]:.4g}" for name in names) + " |")
    print("\nBLOCKS-FULL " + ("MISSED OR FAILED" if status else "DONE"), flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
