"""Ring frequency spread by corner factor."""

import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from . import kit
from .chain import ROOT

FOLDER = Path(os.environ.get("GURLOCK_RUN", ROOT / "build" / "spread"))
RINGS_BENCH = ROOT / "benches" / "blocks" / "rings.sp"
RINGS = ("div1", "div2", "div3")
CODES = (0, 15)
PARALLEL = 2

# the bench settles for 40 ns before it takes the period
SETTLE_NS = 40.0
DRIFT_LIMIT_PCT = 0.5

TYPICAL = {"process": "tt", "vdd": 1.8, "temp": 27, "res": "typ", "cap": "typ"}
RUNS = {
    "tt": {},
    "res_high": {"res": "high"},
    "res_low": {"res": "low"},
    "cap_high": {"cap": "high"},
    "cap_low": {"cap": "low"},
    "temp_hot": {"temp": 125},
    "temp_cold": {"temp": -40},
    "fixed_r_hot": {"temp": 125, "res_coefficient": False},
    "fixed_r_cold": {"temp": -40, "res_coefficient": False},
    "vdd_low": {"vdd": 1.62},
    "vdd_high": {"vdd": 1.98},
    "process_ss": {"process": "ss"},
    "process_ff": {"process": "ff"},
    "rescap_files": {"rescap": "res_high__cap_high"},
    "ss_hot_rc": kit.CROSSINGS["ss_hot_rc"],
    "ff_cold_rc": kit.CROSSINGS["ff_cold_rc"],
}

# factor, its ends, slow run, fast run
FACTORS = (
    ("resistor", "high / low", "res_high", "res_low"),
    ("capacitor", "high / low", "cap_high", "cap_low"),
    ("temperature", "125 / -40 C", "temp_hot", "temp_cold"),
    ("temperature, R coefficient 0", "125 / -40 C", "fixed_r_hot", "fixed_r_cold"),
    ("supply", "1.62 / 1.98 V", "vdd_low", "vdd_high"),
    ("transistors", "ss / ff", "process_ss", "process_ff"),
    ("rescap files", "hh / tt files", "rescap_files", "tt"),
    ("RC extremes", "ss_hot_rc / ff_cold_rc", "ss_hot_rc", "ff_cold_rc"),
)
ONE_FACTOR = ("resistor", "capacitor", "temperature", "supply", "transistors")

PROBE = """* corner probes
.include header.spice

* load resistor unit of every ring
vres res 0 1
xres res 0 0 sky130_fd_pr__res_high_po W=1.41 L=4.6

* trim unit
vmim mim 0 dc 0 ac 1
xmim mim 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2

* fixed gate-oxide load of a div1 node at the output common mode
vgate gate 0 dc {vdd-0.2} ac 1
xgate 0 gate 0 0 sky130_fd_pr__nfet_01v8 W=15 L=1.5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

.control
set num_threads=1
op
let res_ohm = -1/i(vres)
echo "res_ohm = $&res_ohm"
ac lin 1 1g 1g
let mim_ff = -1e15*imag(i(vmim))/(2*pi*1e9)
let gate_ff = -1e15*imag(i(vgate))/(2*pi*1e9)
echo "mim_ff = $&mim_ff"
echo "gate_ff = $&gate_ff"
.endc
.end
"""

RING_LINE = re.compile(r"^(div\d)_(f|drift|startup)_code(\d+)_(?:mhz|pct|ns) = (\S+)\s*$")
PROBE_LINE = re.compile(r"^(res_ohm|mim_ff|gate_ff) = (\S+)\s*$")


class SpreadError(Exception):
    pass


def settings(name):
    values = dict(TYPICAL)
    values.update(RUNS[name])
    return values


def header(name):
    values = settings(name)

    # The kit pairs the rescap files only as res and cap together. They hold no parameter that
    # res_high_po, cap_mim_m3_1 or the 1.8 V devices read, so one-factor runs take the typical pair.
    rescap = values.get("rescap")
    if rescap is None and values["res"] != values["cap"]:
        rescap = "res_typical__cap_typical"

    # zero the poly body coefficient after the model file sets it
    after_models = ()
    if not values.get("res_coefficient", True):
        after_models = (".param tc1sky130_fd_pr__res_generic_pobody=0",
                        ".param tc2sky130_fd_pr__res_generic_pobody=0")
    return kit.header({"name": name, **values}, rescap=rescap, after_models=after_models)


def rings_deck():
    text = RINGS_BENCH.read_text()

    # the bench's relative includes, made absolute for the run folder
    edits = (
        (r"^\.include \.\./\.\./circuits/", f".include {ROOT / 'circuits'}/", 3),
        (r"^\.include \.\./\.\./build/", f".include {ROOT / 'build'}/", 1),
        (r"^foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15\s*$",
         "foreach code " + " ".join(str(code) for code in CODES), 1),
        (r"^\* report the trim law.*?(?=^\.endc)", "", 1),
    )
    for pattern, replacement, count in edits:
        text, found = re.subn(pattern, replacement, text, flags=re.M | re.S)
        if found != count:
            raise SpreadError(f"{RINGS_BENCH} no longer matches '{pattern}' {count} times")
    return text


def ngspice(folder, deck, log):
    with open(folder / log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = (folder / log).read_text(errors="replace")
    if result.returncode != 0:
        raise SpreadError(f"ngspice exited {result.returncode} on {folder / deck}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fail" in lowered or "timestep too small" in lowered:
            raise SpreadError(f"ngspice reported '{line.strip()}' in {folder / log}")
    return text


def parse_rings(text, name):
    found = {}
    for line in text.splitlines():
        match = RING_LINE.match(line.strip())
        if match:
            ring, figure, code, value = match.groups()
            found[(ring, figure, int(code))] = float(value)
    result = {}
    for ring in RINGS:
        for code in CODES:
            keys = [(ring, figure, code) for figure in ("f", "drift", "startup")]
            missing = [key for key in keys if key not in found]
            if missing:
                raise SpreadError(f"{name}: no {missing[0][1]} line for {ring} at code {code}")
            frequency, drift, startup = (found[key] for key in keys)
            if not math.isfinite(frequency) or frequency <= 0:
                raise SpreadError(f"{name}: {ring} at code {code} gave {frequency} MHz")
            if abs(drift) > DRIFT_LIMIT_PCT or startup > SETTLE_NS:
                raise SpreadError(f"{name}: {ring} at code {code} is not steady "
                                  f"(drift {drift:.3f}%, start-up {startup:.1f} ns)")
            result[(ring, code)] = frequency

    # a failed measurement keeps the previous ring's value, so each ring must halve
    for code in CODES:
        for upper, lower in zip(RINGS, RINGS[1:]):
            ratio = result[(upper, code)] / result[(lower, code)]
            if not 1.5 < ratio < 2.6:
                raise SpreadError(f"{name}: {upper} over {lower} at code {code} is {ratio:.3f}")
    return result


def parse_probe(text, name):
    found = {}
    for line in text.splitlines():
        match = PROBE_LINE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    for key in ("res_ohm", "mim_ff", "gate_ff"):
        if key not in found or not math.isfinite(found[key]) or found[key] <= 0:
            raise SpreadError(f"{name}: the probe gave no valid {key}")
    return found


def run(name, deck):
    folder = FOLDER / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.SPICE_INIT)
    (folder / "header.spice").write_text(header(name))
    (folder / "rings.sp").write_text(deck)
    (folder / "probe.sp").write_text(PROBE)
    start = time.monotonic()
    probe = parse_probe(ngspice(folder, "probe.sp", "probe.log"), name)
    rings = parse_rings(ngspice(folder, "rings.sp", "rings.log"), name)
    return {"rings": rings, "probe": probe, "seconds": time.monotonic() - start}


def ratio(results, slow, fast, ring, code):
    return results[fast]["rings"][(ring, code)] / results[slow]["rings"][(ring, code)]


def factor_rows(results, factor, ends, slow, fast):
    rows = []
    for ring in RINGS:
        cells = [factor, ends, ring]
        for code in CODES:
            cells += [f"{results[slow]['rings'][(ring, code)]:.2f}",
                      f"{results[fast]['rings'][(ring, code)]:.2f}",
                      f"{ratio(results, slow, fast, ring, code):.4f}"]
        rows.append(cells)
    return rows


def print_row(cells, widths):
    print("  ".join(cell.ljust(width) for cell, width in zip(cells, widths)), flush=True)


def summary(results):
    factors = {factor: (slow, fast) for factor, _, slow, fast in FACTORS}

    def product(names, ring, code):
        value = 1.0
        for factor in names:
            value *= ratio(results, *factors[factor], ring, code)
        return value

    def from_typical(run_names, ring, code):
        value = results["tt"]["rings"][(ring, code)]
        for name in run_names:
            value *= results[name]["rings"][(ring, code)] / results["tt"]["rings"][(ring, code)]
        return value

    slow_runs = [factors[factor][0] for factor in ONE_FACTOR]
    fast_runs = [factors[factor][1] for factor in ONE_FACTOR]
    rows = []
    for ring in RINGS:
        for code in CODES:
            total = ratio(results, *factors["RC extremes"], ring, code)
            one_factor = product(ONE_FACTOR, ring, code)
            coefficient = product(["temperature"], ring, code) / product(
                ["temperature, R coefficient 0"], ring, code)
            rc_part = product(["resistor", "capacitor"], ring, code) * coefficient
            ring_part = product(["temperature, R coefficient 0", "supply", "transistors"], ring, code)
            slow_predicted = from_typical(slow_runs, ring, code)
            fast_predicted = from_typical(fast_runs, ring, code)
            rows.append([ring, str(code), f"{total:.4f}", f"{one_factor:.4f}",
                         f"{100 * (total / one_factor - 1):+.2f}",
                         f"{results['ss_hot_rc']['rings'][(ring, code)]:.2f}", f"{slow_predicted:.2f}",
                         f"{results['ff_cold_rc']['rings'][(ring, code)]:.2f}", f"{fast_predicted:.2f}",
                         f"{coefficient:.4f}", f"{rc_part:.4f}", f"{ring_part:.4f}"])
    return rows


def main():
    deck = rings_deck()
    FOLDER.mkdir(parents=True, exist_ok=True)
    print(f"ring spread in {FOLDER}: {len(RUNS)} runs of codes {CODES[0]} and {CODES[1]}, "
          f"{PARALLEL} at once", flush=True)

    widths = (30, 24, 5, 10, 10, 8, 10, 10, 8)
    title = ["factor", "ends (slow / fast)", "ring", "f0 slow", "f0 fast", "ratio0",
             "f15 slow", "f15 fast", "ratio15"]
    results, failures, shown = {}, {}, set()
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {pool.submit(run, name, deck): name for name in RUNS}
        print_row(title, widths)
        for future in as_completed(futures):
            name = futures[future]
            try:
                results[name] = future.result()
            except SpreadError as error:
                failures[name] = str(error)
                print(f"# {name} FAILED: {error}", flush=True)
                continue
            print(f"# {name} done in {results[name]['seconds']:.0f} s", flush=True)

            # print each factor once both of its ends are in
            for factor, ends, slow, fast in FACTORS:
                if factor not in shown and slow in results and fast in results:
                    shown.add(factor)
                    for row in factor_rows(results, factor, ends, slow, fast):
                        print_row(row, widths)

    # print the factors again in order
    print("\nfrequencies in MHz, ratio = fast end over slow end", flush=True)
    print_row(title, widths)
    for factor, ends, slow, fast in FACTORS:
        if slow in results and fast in results:
            for row in factor_rows(results, factor, ends, slow, fast):
                print_row(row, widths)
        else:
            print(f"{factor}: not available, a run failed", flush=True)

    print("\ncorner probes: load resistor unit (W=1.41 L=4.6), trim unit, fixed gate oxide at vdd-0.2")
    probe_widths = (14, 6, 7, 6, 6, 6, 10, 9, 9)
    print_row(["run", "proc", "vdd", "temp", "res", "cap", "R (ohm)", "MIM (fF)", "gate (fF)"],
              probe_widths)
    for name in RUNS:
        if name in results:
            values, probe = settings(name), results[name]["probe"]
            print_row([name, values["process"], str(values["vdd"]), str(values["temp"]), values["res"],
                       values["cap"], f"{probe['res_ohm']:.1f}", f"{probe['mim_ff']:.3f}",
                       f"{probe['gate_ff']:.2f}"], probe_widths)

    needed = {run for factor in FACTORS for run in factor[2:]}
    if needed <= set(results):
        print("\nRC extremes against the one-factor runs; R coefficient = temperature ratio over the "
              "ratio with the coefficient at 0; R x C = resistor x capacitor x R coefficient; "
              "ring = temperature at R coefficient 0 x supply x transistors")
        summary_widths = (5, 5, 9, 9, 9, 10, 10, 11, 11, 8, 8, 8)
        print_row(["ring", "code", "measured", "product", "diff %", "ss_hot_rc", "predicted",
                   "ff_cold_rc", "predicted", "R coef", "R x C", "ring"], summary_widths)
        for row in summary(results):
            print_row(row, summary_widths)

    if failures:
        print(f"\nSPREAD FAILED: {', '.join(sorted(failures))}", flush=True)
        return 1
    print("\nSPREAD DONE", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
