"""Chain runs at the crossings of the supply, temperature and process ranges."""

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor

from . import kit
from .chain import ROOT
from .run import bench_process

DETUNES = (-2.5, 0.0, 2.5)


def runs(corners):
    for corner in corners:
        yield corner, "recover", None
        for percent in DETUNES:
            yield corner, "detune", percent


def run(corner, bench, percent, folder):
    options = () if percent is None else ("--detune", str(percent))
    figures, _, failure = bench_process(bench, corner, folder, options)
    if failure:
        figures["failed"] = failure
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Recover and detune the chain at the crossings")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once")
    parser.add_argument("--corners", nargs="*", default=list(kit.CROSSINGS))
    parser.add_argument("--folder", default=str(ROOT / "build" / "corners"))
    parser.add_argument("--record", help="a JSON file for every figure, by crossing and run")
    arguments = parser.parse_args(argv)

    # run every bench of every crossing, a fixed number at once
    work = list(runs(arguments.corners))
    print(f"corners-full: {len(work)} chain runs, {arguments.jobs} at once", flush=True)
    results = {}
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {key: pool.submit(run, *key, arguments.folder) for key in work}
        for key, future in futures.items():
            results[key] = future.result()
            corner, bench, percent = key
            label = bench if percent is None else f"{bench} {percent:+.1f}%"
            print(f"corners-full: {corner} {label}: {results[key]}", flush=True)

    # print one row a crossing
    print()
    print("| crossing | code | recover edge errors | retime margin (ps) | duty (%) | power (mW) "
          "| lock errors at -2.5 / 0 / +2.5% |")
    print("|---|---|---|---|---|---|---|")
    failed = False
    for corner in arguments.corners:
        recover = results[(corner, "recover", None)]
        locks = [results[(corner, "detune", percent)] for percent in DETUNES]

        def show(figures, name, digits=0):
            if "failed" in figures:
                return "run failed"
            return f"{figures[name]:.{digits}f}" if name in figures else "missing"

        print(f"| {corner} | {show(recover, 'trim_code')} | {show(recover, 'edge_errors')} "
              f"| {show(recover, 'retime_margin_ps')} | {show(recover, 'duty_pct', 1)} "
              f"| {show(recover, 'power_mw', 2)} "
              f"| {' / '.join(show(figures, 'lock_errors') for figures in locks)} |")
        for figures in (recover, *locks):
            failed |= "failed" in figures
            failed |= figures.get("edge_errors", 0) > 0 or figures.get("lock_errors", 0) > 0
            failed |= figures.get("retime_margin_ps", 500) < 500
    for key, figures in results.items():
        if "failed" in figures:
            print(f"{key[0]} {key[1]}: {figures['failed']}")

    # every figure, for the datasheet's extremes
    if arguments.record:
        record = {}
        for (corner, bench, percent), figures in results.items():
            name = bench if percent is None else f"{bench} detune_pct={percent}"
            record.setdefault(corner, {})[name] = figures
        with open(arguments.record, "w") as handle:
            json.dump(record, handle, indent=1)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
