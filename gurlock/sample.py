"""Retimer sampling bench: data transitions placed a set distance from a sampling edge."""

import os
import subprocess
import sys

import numpy as np

from . import chain, kit, measure

BENCHES = chain.ROOT / "benches" / "blocks"
CIRCUITS = chain.ROOT / "circuits"

DATA_PERIOD = 10e-9
CLOCK_PERIOD = 2.5e-9
CALIBRATE_STOP = 40e-9
STOP = 160e-9
WINDOW = (45e-9, 145e-9)
SAVE_FROM = 30e-9
MAX_STEP = 5e-12
# the data source's placement against the sampling edges must land within this of the request
OFFSET_TOLERANCE = 30e-12

PROBES = ("v(dp)", "v(dn)", "v(xret.ckbp)", "v(xret.ckbn)", "v(qp)", "v(qn)")


class SampleError(Exception):
    pass


def sampling_edge_after(edges, times):
    """The first sampling edge after each time, or nan where none follows."""
    edges = np.sort(np.asarray(edges, dtype=float))
    index = np.searchsorted(edges, times, side="right")
    padded = np.append(edges, np.nan)
    return padded[index]


def sample_errors(data_rising, data_falling, sampling, output_rising, output_falling,
                  start, stop, clock_period=CLOCK_PERIOD, data_period=DATA_PERIOD):
    """Data periods in the window without exactly one correct output transition each way.

    A data period runs from a rising data transition to the next. Its span on the output runs
    from the first sampling edge after its rising transition to the first after the next one.
    The period is correct when that span holds exactly one rising and one falling output
    transition, each within one clock period after the first sampling edge that follows the data
    transition of the same direction.
    """
    data_rising = np.sort(np.asarray(data_rising, dtype=float))
    data_falling = np.sort(np.asarray(data_falling, dtype=float))
    output_rising = np.asarray(output_rising, dtype=float)
    output_falling = np.asarray(output_falling, dtype=float)
    sampling = np.sort(np.asarray(sampling, dtype=float))
    if sampling.size < 2:
        raise measure.MeasureError("fewer than two sampling edges")

    # periods that start in the window and end before the last data transition
    starts = data_rising[(data_rising >= start) & (data_rising < stop)]
    expected = int(round((stop - start) / data_period))
    if starts.size < expected - 1:
        raise measure.MeasureError(
            f"{starts.size} rising data transitions in the window, expected about {expected}")
    following = data_rising[np.searchsorted(data_rising, starts, side="right")
                            .clip(max=data_rising.size - 1)]
    if np.any(following <= starts):
        raise measure.MeasureError("the last data period in the window has no end")

    errors = 0
    for begin, end in zip(starts, following):
        inside = data_falling[(data_falling > begin) & (data_falling < end)]
        if inside.size != 1:
            errors += 1
            continue
        rise_edge, fall_edge, span_end = sampling_edge_after(sampling, [begin, inside[0], end])
        if np.isnan(span_end):
            raise measure.MeasureError("no sampling edge follows the last data period")
        rises = output_rising[(output_rising >= rise_edge) & (output_rising < span_end)]
        falls = output_falling[(output_falling >= rise_edge) & (output_falling < span_end)]
        correct = (rises.size == 1 and falls.size == 1
                   and rises[0] < rise_edge + clock_period
                   and fall_edge <= falls[0] < fall_edge + clock_period)
        errors += 0 if correct else 1
    return errors


def edge_offset(transitions, sampling):
    """Mean signed distance from each data transition to its nearest sampling edge."""
    transitions = np.asarray(transitions, dtype=float)
    sampling = np.sort(np.asarray(sampling, dtype=float))
    if transitions.size == 0 or sampling.size < 2:
        raise measure.MeasureError("no data transitions or sampling edges for the offset")
    index = np.searchsorted(sampling, transitions).clip(1, sampling.size - 1)
    before = transitions - sampling[index - 1]
    after = transitions - sampling[index]
    nearest = np.where(np.abs(before) < np.abs(after), before, after)
    return float(np.mean(nearest))


def offset_from_environment():
    text = os.environ.get("SIGNOFF_EDGE_OFFSET_PS")
    if text is None:
        raise SampleError("SIGNOFF_EDGE_OFFSET_PS is not set")
    try:
        offset = float(text) * 1e-12
    except ValueError:
        raise SampleError(f"SIGNOFF_EDGE_OFFSET_PS is '{text}', not a number") from None
    if not abs(offset) < CLOCK_PERIOD / 2:
        raise SampleError(f"an offset of {text} ps lies outside half a clock period")
    return offset


def deck(corner, offset, output, kit_cells):
    probes = " ".join(PROBES)
    return f"""* retimer sampling bench
.include {corner.header}
.include {corner.netlist}
.include {CIRCUITS / 'gurlock_cml2cmos.spice'}
.include {BENCHES / 'div1_tap.inc'}
.include {kit_cells}

.param dshift=0
.param dbase=3n

* supply
Vmain vdd 0 {{vdd}}

* bias copy
* 7k sets 0.1 mA into the diode at tt
XRbias vdd nbias 0 sky130_fd_pr__res_high_po W=0.69 L=13.74
XMbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* div3 output stage as data source, as in benches/blocks/retimer.sp
* 0.75 tail unit into 5.3k and 350 fF gives the ring's swing and edge at every corner
Vdgp dgp 0 pulse({{vdd-0.7}} {{vdd}} {{dbase+dshift}} 0.5n 0.5n 4.5n 10n)
Vdgn dgn 0 pulse({{vdd}} {{vdd-0.7}} {{dbase+dshift}} 0.5n 0.5n 4.5n 10n)
XRdp vdd dp 0 sky130_fd_pr__res_high_po W=0.69 L=10.14
XRdn vdd dn 0 sky130_fd_pr__res_high_po W=0.69 L=10.14
XMdp dn dgp dsrc 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdn dp dgn dsrc 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdt dsrc nbias 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Cdp dp 0 350f
Cdn dn 0 350f

* div1 tap as clock source, with the a1 wire estimate
xtap vdd 0 ckp ckn nbias div1_tap
Cwckp ckp 0 20f
Cwckn ckn 0 20f

* retimer under test, its outputs' wire to the converter as the top cell estimates it
Xret vdd 0 dp dn ckp ckn qp qn nbias gurlock_retimer
Cwqp qp 0 20f
Cwqn qn 0 20f

* converter, output driver and its load
Xconv vdd 0 qp qn clkin nbias vdd gurlock_cml2cmos
Xbuf clkin 0 0 vdd vdd clkout sky130_fd_sc_hd__clkbuf_4
Xff clkout 0 0 0 vdd vdd ffq sky130_fd_sc_hd__dfxtp_1
Cwire clkout 0 100f

.control
set num_threads=1
save v(dp) v(dn) v(xret.ckbp) v(xret.ckbn)

* place the second rising data transition the offset from the first sampling edge after it
tran 5p {CALIBRATE_STOP:.6e} 0 5p
let dd = v(dp)-v(dn)
let gd = v(xret.ckbp)-v(xret.ckbn)
let tdata = -1
let tgate = -1
meas tran tdata when dd=0 rise=2
meas tran tgate when gd=0 rise=1 td=$&tdata
let shift = tgate - tdata + {offset:.6e}
set shift = $&shift
alterparam dshift = $shift
reset

* correct once more, because the data pair loads its input differently while its latch holds
save v(dp) v(dn) v(xret.ckbp) v(xret.ckbn)
tran 5p {CALIBRATE_STOP:.6e} 0 5p
let dd = v(dp)-v(dn)
let gd = v(xret.ckbp)-v(xret.ckbn)
let tdata = -1
let tgate = -1
meas tran tdata when dd=0 rise=2
let tfrom = tdata - {offset:.6e} - {CLOCK_PERIOD / 2:.6e}
meas tran tgate when gd=0 rise=1 td=$&tfrom
let shift = $shift - (tdata - tgate - {offset:.6e})
set shift = $&shift
echo "calibration shift $shift"
alterparam dshift = $shift
reset

* run with the data in place
save {probes}
tran 5p {STOP:.6e} {SAVE_FROM:.6e} {MAX_STEP:g}
set wr_singlescale
set wr_vecnames
wrdata {output} {probes}
.endc

.end
"""


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def run(corner, offset):
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    kit_cells = folder / "sample_kit_cells.spice"
    kit_cells.write_text(kit.kit_cells())
    deck_path = folder / "sample.sp"
    output = folder / "sample.txt"
    log = folder / "sample.log"
    if output.exists():
        output.unlink()
    deck_path.write_text(deck(corner, offset, output.name, kit_cells))
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise chain.SimulationError(f"ngspice exited {result.returncode} on {deck_path}; see {log}")
    chain.check_log(log.read_text(errors="replace"), deck_path)
    data = measure.read_wrdata(output)
    if data["time"][-1] < STOP * (1 - 1e-6):
        raise chain.SimulationError(f"{deck_path} stopped at {data['time'][-1]:.3e} s")
    return data


def measure_run(data, offset):
    """Print the figures of one run and return the error count."""
    edges = {}
    for name, positive, negative in (("data", "v(dp)", "v(dn)"),
                                     ("clock", "v(xret.ckbp)", "v(xret.ckbn)"),
                                     ("output", "v(qp)", "v(qn)")):
        for rising in (True, False):
            edges[name, rising] = chain.differential_edges(data, positive, negative, rising)
    sampling = edges["clock", True]
    transitions = measure.window(np.sort(np.concatenate([edges["data", True],
                                                         edges["data", False]])), *WINDOW)

    # check that the data sits where it was asked to
    placed = edge_offset(transitions, sampling)
    figure("edge_offset_measured_ps", placed * 1e12)
    if abs(placed - offset) > OFFSET_TOLERANCE:
        raise SampleError(f"data transitions sit {placed * 1e12:.1f} ps from the sampling edges, "
                          f"asked {offset * 1e12:.1f} ps")

    errors = sample_errors(edges["data", True], edges["data", False], sampling,
                           edges["output", True], edges["output", False], *WINDOW)
    figure("sample_errors", errors)
    return errors


def main():
    try:
        corner = chain.Corner.from_environment()
        offset = offset_from_environment()
        print(f"sample: corner {corner.name}, {corner.vdd} V, {corner.temp} C, data "
              f"{offset * 1e12:+.0f} ps from the sampling edge", flush=True)
        measure_run(run(corner, offset), offset)
    except (chain.SimulationError, measure.MeasureError, SampleError) as error:
        print(f"sample failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
