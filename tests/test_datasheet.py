"""Tests of the datasheet generator."""

import json
import shutil
import struct
from pathlib import Path

import pytest

from gurlock import datasheet
from gurlock.datasheet import Characteristic, DatasheetError, Row

CASES = Path(__file__).parent / "cases"
SKELETON = """Gurlock
=======

Text before the table.

.. generated tables begin

old table

.. generated tables end

Text between.

.. edges table begin
.. edges table end

.. area table begin
.. area table end

Text after.
"""


@pytest.fixture
def run_folder(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "datasheet_run", folder)
    (folder / "netlists").mkdir()
    (folder / "netlists" / "gurlock_div1.spice").write_text("* gurlock_div1, extracted by Magic\n")
    return folder


def chain(folder):
    return datasheet.Run(folder, datasheet.CHAIN_CONFIG, "the test run")


def table_line(table, name):
    found = [line for line in table if line.name == name]
    assert len(found) == 1, name
    return found[0]


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# reading a run

def test_values_are_read(run_folder):
    values = datasheet.read_values(run_folder)
    assert len(values) == 58
    assert datasheet.Value("duty", "ss_cold", 48.84, "%", "schematic") in values


def test_a_missing_values_file_fails(run_folder):
    (run_folder / "spec" / "values.csv").unlink()
    with pytest.raises(DatasheetError, match="values.csv is missing"):
        chain(run_folder)


@pytest.mark.parametrize("old, new", [
    ("duty,ss_cold,48.84,%,schematic", "duty,ss_cold,48.8x,%,schematic"),
    ("duty,ss_cold,48.84,%,schematic", "duty,ss_cold,nan,%,schematic"),
    ("duty,ss_cold,48.84,%,schematic", "duty,ss_cold,48.84,%"),
    ("duty,ss_cold,48.84,%,schematic", "duty,,48.84,%,schematic"),
    ("row,where,value,unit,netlist", "row,where,value,unit"),
], ids=["letters", "nan", "short line", "no where", "header"])
def test_a_garbled_values_line_fails(run_folder, old, new):
    edit(run_folder / "spec" / "values.csv", old, new)
    with pytest.raises(DatasheetError):
        chain(run_folder)


def test_a_row_unknown_to_the_configuration_fails(run_folder):
    with open(run_folder / "spec" / "values.csv", "a") as stream:
        stream.write("made_up_row,tt,1.0,ps,schematic\n")
    with pytest.raises(DatasheetError, match="made_up_row"):
        chain(run_folder)


def test_a_missing_row_fails(run_folder):
    path = run_folder / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("duty,")))
    with pytest.raises(DatasheetError, match="row duty has no value"):
        datasheet.lines(chain(run_folder))


def test_a_missing_figure_fails(run_folder):
    edit(run_folder / "spec" / "recover" / "ss_cold" / "command.log", "power_mw = 5.36\n", "")
    with pytest.raises(DatasheetError, match="no figure power_mw"):
        datasheet.lines(chain(run_folder))


def test_a_garbled_figure_fails(run_folder):
    edit(run_folder / "spec" / "recover" / "ss_cold" / "command.log", "power_mw = 5.36",
         "power_mw = 5.3x")
    with pytest.raises(DatasheetError, match="5.3x"):
        datasheet.lines(chain(run_folder))


def test_a_missing_bench_log_fails(run_folder):
    shutil.rmtree(run_folder / "spec" / "recover" / "ff_hot_vdd_1.62")
    with pytest.raises(DatasheetError, match="command.log is missing"):
        datasheet.lines(chain(run_folder))


def test_the_view_follows_the_div1_netlist(run_folder):
    assert chain(run_folder).chain_view() == "div1 extracted, rest schematic"
    (run_folder / "netlists" / "gurlock_div1.spice").unlink()
    (run_folder / "netlists" / "gurlock_div1.schematic.spice").write_text("* gurlock_div1\n")
    assert chain(run_folder).chain_view() == "schematic"
    (run_folder / "netlists" / "gurlock_div1.schematic.spice").unlink()
    with pytest.raises(DatasheetError, match="no netlist of gurlock_div1"):
        chain(run_folder).chain_view()


# min, typical and max

def test_min_typ_max_of_unequal_values(run_folder):
    table = datasheet.lines(chain(run_folder))
    duty = table_line(table, "Duty cycle")
    assert (duty.minimum, duty.typical, duty.maximum) == ("48.84 (ss_cold)", "50.12",
                                                          "51.3 (ff_hot)")

    # the slowest corner is the highest here, the reverse of the duty's order
    wake = table_line(table, "Wake settling")
    assert (wake.minimum, wake.typical, wake.maximum) == ("12.4 (ff_hot)", "19.9", "35.2 (ss_cold)")


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_do_not_depend_on_order(order):
    row = Row("duty", "recover", 45.0, 55.0)
    points = {"tt": (50.1, row), "ss_cold": (48.8, row), "ff_hot": (51.3, row)}
    points = dict(list(points.items())[::order])
    line = datasheet.summarise(Characteristic("Duty", "into the buffer", "%"), points, "a run")
    assert (line.minimum, line.typical, line.maximum) == ("48.8 (ss_cold)", "50.1", "51.3 (ff_hot)")
    assert line.limit == "45 to 55"


def test_typical_is_tt_at_band_centre():
    row = Row("detune", "detune", maximum=0.0)
    points = {"tt detune_pct=-2.5": (3.0, row), "tt detune_pct=0.0": (1.0, row),
              "tt detune_pct=2.5": (2.0, row)}
    line = datasheet.summarise(Characteristic("Errors", "comb detuned", ""), points, "a run")
    assert line.typical == "1 (missed)"
    assert line.minimum == "1 (tt detune_pct=0.0, missed)"
    assert line.maximum == "3 (tt detune_pct=-2.5, missed)"


def test_a_value_outside_its_limit_is_marked(run_folder):
    table = datasheet.lines(chain(run_folder))
    span = table_line(table, "Trim span margin")
    assert span.minimum == "-7.29 (ss_cold temp=125, missed)"
    assert span.maximum == "15.61 (tt)"
    assert span.limit == "at least 0"
    sigma = table_line(table, "Delay sigma")
    assert sigma.typical == "32.93"
    assert sigma.conditions.endswith("at tt, sigma of 20 samples")
    stretch = table_line(table, "Delay sigma, stretch")
    assert (stretch.typical, stretch.limit) == ("32.93 (missed)", "at most 15 (stretch)")
    assert "not shown" not in stretch.conditions


def test_a_stretch_sigma_inside_its_limit_is_not_shown_met(run_folder):
    values = run_folder / "spec" / "values.csv"
    edit(values, 'delay_sigma_stretch,"tt, sigma of 20 samples",32.93',
         'delay_sigma_stretch,"tt, sigma of 20 samples",12.81')
    edit(values, 'delay_sigma,"tt, sigma of 20 samples",32.93',
         'delay_sigma,"tt, sigma of 20 samples",12.81')
    table = datasheet.lines(chain(run_folder))
    stretch = table_line(table, "Delay sigma, stretch")
    assert (stretch.typical, stretch.limit) == ("12.81 (not shown met)", "at most 15 (stretch)")
    assert stretch.conditions == ("as above; not shown met, since the 66-seed record of section "
                                  "Delay spread over more samples gave 16.41 ps and another "
                                  "20-sample draw at tt also lies above 15 ps; at tt, sigma of "
                                  "20 samples")
    sigma = table_line(table, "Delay sigma")
    assert sigma.typical == "12.81" and "not shown" not in sigma.conditions


def test_a_figure_adds_the_points_without_a_row(run_folder):
    power = table_line(datasheet.lines(chain(run_folder)), "Power")
    assert (power.minimum, power.typical, power.maximum) == ("5.36 (ss_cold)", "8",
                                                             "11.16 (ff_hot)")
    assert power.limit == "at most 12 at tt"
    assert "ss_cold temp=125, ff_hot vdd=1.62" in power.conditions


def test_limits_that_differ_name_their_points(run_folder):
    low = table_line(datasheet.lines(chain(run_folder)), "Model chain lock range, low edge")
    assert low.limit == "at most -10 at tt, at most -2.5 at ff_hot temp=-40"
    assert low.maximum == "-3.1 (ss_cold temp=125)"
    assert low.source == "model"


def test_the_div1_run(run_folder):
    run = chain(run_folder)
    table = datasheet.lines(run)
    assert table_line(table, "div1 lock errors, alone").typical == datasheet.NOT_IN_RUN
    assert table_line(table, "Retimer sampling errors, alone").typical == datasheet.NOT_IN_RUN

    div1 = datasheet.Run(CASES / "datasheet_div1", datasheet.DIV1_CONFIG, "the div1 run")
    table = datasheet.lines(run, {"div1": div1})
    assert table_line(table, "div1 lock errors, alone").source == "div1 configuration, extracted"
    assert table_line(table, "Converter duty cycle, alone").typical == datasheet.NOT_IN_RUN


def test_a_block_report_without_the_area_fails(tmp_path):
    shutil.copytree(CASES / "datasheet_div1", tmp_path / "div1")
    assert datasheet.block_area(tmp_path / "div1", "gurlock_div1") == pytest.approx(10835.2)
    edit(tmp_path / "div1" / "report.json", "gurlock_div1.area_um2", "other.area_um2")
    with pytest.raises(DatasheetError, match="no gurlock_div1.area_um2"):
        datasheet.block_area(tmp_path / "div1", "gurlock_div1")


# records of the crossings and the wake
def recover_figures(**changed):
    figures = {"edge_errors": 0, "tone_mv": 30.0, "duty_pct": 49.0, "power_mw": 8.0,
               "supply_ma": 4.4, "retime_margin_ps": 1000.0, "preamp_gain_db": 6.0,
               "trim_code": 6}
    return {**figures, **changed}


def crossing_record(path, crossings):
    path.write_text(json.dumps(crossings))
    return path


def test_crossing_points_join_the_extremes(run_folder, tmp_path):
    record = crossing_record(tmp_path / "corners-full.json", {
        "ff_cold_rc": {"recover": recover_figures(power_mw=13.5, supply_ma=6.8),
                       "detune detune_pct=-2.5": {"lock_errors": 0}},
        "ss_cold_low": {"recover": recover_figures(power_mw=4.1, supply_ma=2.5)}})
    table = datasheet.lines(chain(run_folder), crossings=datasheet.read_crossings(record))
    power = table_line(table, "Power")
    assert (power.minimum, power.typical, power.maximum) == ("4.1 (ss_cold_low)", "8",
                                                             "13.5 (ff_cold_rc)")
    assert power.source.endswith("and make corners-full")
    assert table_line(table, "Supply current").maximum == "6.8 (ff_cold_rc)"

    # the same extremes in the other order of the record
    record = crossing_record(tmp_path / "corners-full.json", {
        "ss_cold_low": {"recover": recover_figures(power_mw=4.1, supply_ma=2.5)},
        "ff_cold_rc": {"recover": recover_figures(power_mw=13.5, supply_ma=6.8)}})
    power = table_line(datasheet.lines(chain(run_folder),
                                       crossings=datasheet.read_crossings(record)), "Power")
    assert (power.minimum, power.maximum) == ("4.1 (ss_cold_low)", "13.5 (ff_cold_rc)")


def test_a_failed_or_garbled_crossing_fails(run_folder, tmp_path):
    record = crossing_record(tmp_path / "corners-full.json",
                             {"ff_cold_rc": {"recover": {"failed": "ngspice exited 1"}}})
    with pytest.raises(DatasheetError, match="failed"):
        datasheet.lines(chain(run_folder), crossings=datasheet.read_crossings(record))
    figures = recover_figures()
    del figures["power_mw"]
    record = crossing_record(record, {"ff_cold_rc": {"recover": figures}})
    with pytest.raises(DatasheetError, match="no power_mw"):
        datasheet.lines(chain(run_folder), crossings=datasheet.read_crossings(record))
    record.write_text('{"ff_cold_rc": ')
    with pytest.raises(DatasheetError, match="not JSON"):
        datasheet.read_crossings(record)
    record.write_text('[1, 2]')
    with pytest.raises(DatasheetError, match="by crossing"):
        datasheet.read_crossings(record)


WAKES = """wake-phases: tt code 6, ss_cold code 4, eight start states each, 6 at once

| start state | tt wake (ns) | ss_cold wake (ns) |
|---|---|---|
| 0 | 12.5 | 19.0 |
| 1 | 31.0 | 18.0 |
| 2 | 12.5 | 17.0 |
| 3 | 12.5 | 16.0 |
| 4 | 12.5 | 44.5 |
| 5 | 12.5 | 15.0 |
| 6 | 12.5 | 14.0 |
| 7 | 12.5 | 13.0 |
"""


def test_wakes_are_read_and_give_the_worst_start(run_folder, tmp_path):
    record = tmp_path / "wake-phases.txt"
    record.write_text(WAKES)
    wakes = datasheet.read_wakes(record)
    assert wakes[("tt", 1)] == 31.0 and wakes[("ss_cold", 4)] == 44.5
    wake = table_line(datasheet.lines(chain(run_folder), wakes=wakes), "Wake settling")
    assert wake.maximum == "44.5 (ss_cold start=4)"
    assert wake.source.endswith("and make wake-phases")
    assert wake.conditions.endswith(
        "; at tt, ss_cold, ff_hot; min and max over these points and the eight ring start states "
        "at tt and ss_cold, at one comb start phase; other start phases can settle later")
    alone = table_line(datasheet.lines(chain(run_folder)), "Wake settling")
    assert alone.conditions.endswith("; at tt, ss_cold, ff_hot")


def test_a_short_or_garbled_wake_record_fails(tmp_path):
    record = tmp_path / "wake-phases.txt"
    record.write_text(WAKES.replace("| 7 | 12.5 | 13.0 |\n", ""))
    with pytest.raises(DatasheetError, match="eight start states"):
        datasheet.read_wakes(record)
    record.write_text(WAKES.replace("| 3 | 12.5 | 16.0 |", "| 3 | 12.5 | failed |"))
    with pytest.raises(DatasheetError, match="failed"):
        datasheet.read_wakes(record)
    record.write_text(WAKES.replace("| 3 | 12.5 | 16.0 |", "| 3 | 12.5 |"))
    with pytest.raises(DatasheetError, match="1 cells, expected 2"):
        datasheet.read_wakes(record)


def test_trim_rows_at_each_point(run_folder):
    rows = datasheet.trim_rows(chain(run_folder))
    assert [row[0] for row in rows] == ["tt", "ss_cold", "ff_hot", "ss_cold temp=125",
                                        "ff_hot temp=-40"]
    assert rows[1] == ["ss_cold", "101.79", "67.41", "1.79", "3.4", "1"]
    assert rows[3] == ["ss_cold temp=125", "92.71", "62.80", "-7.29", "not swept", "0"]
    assert rows[4][-1] == "no recover run"


def test_a_missing_reach_log_fails(run_folder):
    shutil.rmtree(run_folder / "spec" / "reach" / "ff_hot_temp_-40")
    with pytest.raises(DatasheetError, match="ff_hot_temp_-40"):
        datasheet.trim_rows(chain(run_folder))


# plot inputs

def test_relative_delay_unwraps_across_the_slot():
    # the 0% point sits 10 ps under the 1250 ps wrap and +2.5% lands 15 ps past it
    assert datasheet.relative_delays({-2.5: 1215.0, 0.0: 1240.0, 2.5: 15.0}) == pytest.approx(
        {-2.5: -25.0, 0.0: 0.0, 2.5: 25.0})
    assert datasheet.relative_delays({-2.5: 905.0, 0.0: 880.0, 2.5: 850.0}) == pytest.approx(
        {-2.5: 25.0, 0.0: 0.0, 2.5: -30.0})


def test_rings_from_the_model_bench(run_folder):
    div1, div2, div3 = datasheet.rings_at(chain(run_folder), "model", "tt")
    assert (div1.injection, div1.f_free) == (800e6, pytest.approx(397.422e6))
    assert (div1.lock_low, div1.lock_high) == (pytest.approx(138.33e6), pytest.approx(131.88e6))
    assert (div2.injection, div3.injection) == (400e6, 200e6)

    # a tone above band centre pulls the output later
    detunings, delays = datasheet.model_curve([div1, div2, div3])
    assert detunings[0] == pytest.approx(-17.935, abs=0.01)
    assert delays[-1] > 0 > delays[0]


def test_detune_points_must_hold_three_offsets(run_folder):
    shutil.rmtree(run_folder / "spec" / "detune" / "tt_detune_pct_2.5")
    with pytest.raises(DatasheetError, match="tt_detune_pct_2.5"):
        datasheet.plot_delay_detune(chain(run_folder), run_folder / "plot.png")


def test_edges_record_is_read():
    rows = datasheet.read_edges(CASES / "datasheet_edges.txt")
    assert [row[0] for row in rows] == list(range(8))
    assert rows[3] == (3, 0, 4719.8, 3, 969.8)


def test_an_edges_record_short_of_a_state_fails(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text((CASES / "datasheet_edges.txt").read_text().replace("| 7 | 0 |", "| x | 0 |"))
    with pytest.raises(DatasheetError, match="eight start states"):
        datasheet.read_edges(path)


# area estimate

def test_device_areas_of_known_cells():
    cells = datasheet.read_subcircuits(CASES / "datasheet_circuits")
    unit = datasheet.devices(cells, "unit")
    assert (unit.drawn, unit.plates, unit.footprint) == pytest.approx((1.0 + 6.9, 40.0, 13 * 7))

    # a second unit at width 4, twice over, and a kit cell left out
    pair = datasheet.devices(cells, "pair")
    assert (pair.drawn, pair.plates, pair.footprint) == pytest.approx(
        (7.9 + 2 * (2.0 + 6.9), 3 * 40.0, 3 * 91.0))
    assert pair.estimate(10.0) == pytest.approx(273.0 + 10 * 25.7)


def test_a_device_size_that_cannot_be_read_fails(tmp_path):
    cells = datasheet.read_subcircuits(CASES / "datasheet_circuits")
    with pytest.raises(DatasheetError, match="depth"):
        datasheet.devices(cells, "broken")
    with pytest.raises(DatasheetError, match="no .subckt missing"):
        datasheet.devices(cells, "missing")
    (tmp_path / "cells.spice").write_text(
        (CASES / "datasheet_circuits" / "cells.spice").read_text().replace("W=10 L=4", "W=1O L=4"))
    with pytest.raises(DatasheetError, match="1O"):
        datasheet.devices(datasheet.read_subcircuits(tmp_path), "unit")


def test_area_estimate_of_the_project_takes_the_drawn_blocks():
    cells = datasheet.read_subcircuits()
    rows, factor = datasheet.area_rows(cells, {"gurlock_div1": 10835.0})
    areas = {row[0]: row[3] for row in rows}
    assert areas["gurlock_div1"] == "10835, drawn"
    assert factor > 1
    parts = [float(area.split(",")[0]) for name, area in areas.items() if name != "gurlock"]
    whole = float(areas["gurlock"].split(",")[0])
    assert whole == pytest.approx(sum(parts), abs=100 * len(parts))

    # a second drawn block enters as drawn and moves the factor
    rows, second = datasheet.area_rows(cells, {"gurlock_div1": 10835.0, "gurlock_retimer": 4000.0})
    areas = {row[0]: row[3] for row in rows}
    assert areas["gurlock_retimer"] == "4000, drawn"
    assert second != pytest.approx(factor)
    assert datasheet.area_rows(cells, None)[0][0][3] == datasheet.NOT_IN_RUN
    with pytest.raises(DatasheetError, match="no block"):
        datasheet.area_rows(cells, {"gurlock_nothing": 1.0})


# the whole datasheet

def test_generate_writes_between_the_markers(run_folder, tmp_path):
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text(SKELETON)
    plots = tmp_path / "plots"
    datasheet.generate(run_folder, {"div1": CASES / "datasheet_div1"}, "the test run",
                       CASES / "datasheet_edges.txt", sheet, plots)
    text = sheet.read_text()
    for kept in ("Text before the table.", "Text between.", "Text after."):
        assert text.count(kept) == 1
    assert "old table" not in text
    assert "   * - Duty cycle" in text
    assert "python3 -m gurlock.datasheet`` from the test run" in text
    assert "     - 969.8" in text
    assert "     - 10835, drawn" in text
    for name in ("trim_law", "delay_detune", "jitter_transfer"):
        assert png_size(plots / f"{name}.png") == (700, 400)

    # a second run replaces its own output
    datasheet.generate(run_folder, {"div1": CASES / "datasheet_div1"}, "the test run",
                       CASES / "datasheet_edges.txt", sheet, plots)
    assert sheet.read_text() == text


def test_without_edges_the_record_is_not_in_this_run(run_folder, tmp_path):
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text(SKELETON)
    datasheet.generate(run_folder, None, None, None, sheet, tmp_path / "plots")
    text = sheet.read_text()
    assert "The record of ``make edges`` is not in this run." in text
    assert "div1, preamp, retimer, cml2cmos configurations were not given" in text
    assert "so no block is estimated" in text


def test_a_failed_plot_leaves_the_datasheet_alone(run_folder, tmp_path):
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text(SKELETON)
    edit(run_folder / "spec" / "trim" / "ff_hot" / "command.log", "free_code07_mhz", "free_code7")
    with pytest.raises(DatasheetError, match="free_code07_mhz"):
        datasheet.generate(run_folder, None, None, None, sheet, tmp_path / "plots")
    assert sheet.read_text() == SKELETON


def test_the_project_datasheet_holds_the_markers():
    text = datasheet.DATASHEET.read_text()
    for marker in (*datasheet.TABLES, *datasheet.EDGES, *datasheet.AREAS):
        assert text.count(f"\n{marker}\n") == 1, marker


def test_a_datasheet_without_markers_fails(run_folder, tmp_path):
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text(SKELETON.replace(".. generated tables end\n", ""))
    with pytest.raises(DatasheetError, match="generated tables"):
        datasheet.generate(run_folder, None, None, None, sheet, tmp_path / "plots")


def test_the_command_exits_non_zero_on_a_missing_run(tmp_path, capsys):
    assert datasheet.main([str(tmp_path / "nowhere"), "--datasheet", str(tmp_path / "x.rst")]) == 1
    assert "run folder" in capsys.readouterr().err


def test_swept_conditions_and_start_states_in_labels():
    assert datasheet.nominal("tt edge_offset_ps=-500")
    assert datasheet.nominal("tt detune_pct=0.0")
    assert not datasheet.nominal("tt detune_pct=2.5")
    assert not datasheet.nominal("tt start=3")
    assert not datasheet.nominal("ss_cold edge_offset_ps=500")
    assert datasheet.label_of("ss_cold start=3") == "ss_cold"
    assert datasheet.label_of("ff_hot edge_offset_ps=500 vdd=1.62") == "ff_hot vdd=1.62"
