import os

import pytest

from bobfront import ROOT
from bobfront.studies import trip_step
from bobfront.studies.trip_step import Run, TripStepError

CORNERS = ["tt", "ss_cold"]


def log(value):
    return f"No. of Data Rows : 580\ntrip_mv = {value:.10e}\n"


MISSED = "error: v(START) never crosses 0.9 (rise) after 5n\n"


def folder(tmp_path, values, seconds=2.0):
    """A spec/trip folder with a run for each (corner, sample) of values, each taking seconds."""
    for (corner, sample), value in values.items():
        run = tmp_path / (corner if sample == 0 else f"{corner}_sample_{sample}")
        run.mkdir(parents=True)
        (run / "run.log.cmd").write_text("ngspice -b run.sp\n")
        (run / "run.log").write_text(MISSED if value is None else log(value))
        os.utime(run / "run.log.cmd", (1000.0, 1000.0))
        os.utime(run / "run.log", (1000.0 + seconds, 1000.0 + seconds))
    return tmp_path


def values(base=130.0, samples=2):
    return {(corner, sample): base + sample for corner in CORNERS for sample in range(samples + 1)}


def runs(table):
    return {key: Run(value, "" if value is not None else "no START", 1.0) for key, value in table.items()}


def test_corners_come_from_the_limits_file():
    assert trip_step.corners(ROOT / "signoff/frontend_sky130.limits.toml") == [
        "tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs"]


def test_collect_reads_every_run_and_its_time(tmp_path):
    table = values()
    table["ss_cold", 1] = None
    runs_read = trip_step.collect(folder(tmp_path, table, seconds=3.5), CORNERS, 2)
    assert runs_read["tt", 2].trip_mv == pytest.approx(132.0)
    assert runs_read["ss_cold", 1].trip_mv is None and "never crosses" in runs_read["ss_cold", 1].reason
    assert runs_read["tt", 0].seconds == pytest.approx(3.5)


@pytest.mark.parametrize("change, message", [
    (lambda path: (path / "tt_sample_2" / "run.log").write_text("trip_mv = abc\n"), "is not a number"),
    (lambda path: (path / "tt_sample_2" / "run.log").unlink(), "run.log is missing"),
    (lambda path: (path / "tt_sample_2" / "run.log.cmd").unlink(), "no run.log.cmd"),
    (lambda path: (path / "tt_sample_2" / "run.log").write_text("No. of Data Rows : 3\n"), "neither trip_mv"),
    (lambda path: (path / "ff_hot").mkdir(), "not a run of a known corner"),
    (lambda path: [item.unlink() for item in (path / "ss_cold_sample_2").iterdir()] and
     (path / "ss_cold_sample_2").rmdir(), r"runs missing \[\('ss_cold', 2\)\]"),
], ids=["garbled", "no_log", "no_command", "no_line", "stranger", "missing_sample"])
def test_collect_refuses_a_bad_folder(tmp_path, change, message):
    path = folder(tmp_path, values())
    change(path)
    with pytest.raises(TripStepError, match=message):
        trip_step.collect(path, CORNERS, 2)


def test_collect_without_a_folder_fails(tmp_path):
    with pytest.raises(TripStepError, match="no runs"):
        trip_step.collect(tmp_path / "nothing", CORNERS, 2)


@pytest.mark.parametrize("shift, met", [(0.999, True), (1.001, False), (-1.001, False)])
def test_one_run_just_inside_and_past_the_run_bound(shift, met):
    fine = values()
    relaxed = dict(fine)
    relaxed["ss_cold", 2] += shift
    result = trip_step.compare(runs(fine), runs(relaxed))
    assert result.worst == ("ss_cold", 2) and result.worst_mv == pytest.approx(shift)
    assert result.met is met


@pytest.mark.parametrize("shift, met", [(0.499, True), (0.501, False)])
def test_the_tt_mean_just_inside_and_past_its_bound(shift, met):
    fine = values()
    relaxed = {key: value + (shift if key[0] == "tt" and key[1] > 0 else 0) for key, value in fine.items()}
    result = trip_step.compare(runs(fine), runs(relaxed))
    assert result.mean_mv == pytest.approx(shift)
    assert result.met is met


@pytest.mark.parametrize("first, second, worst", [(0.3, -0.6, ("tt", 2)), (-0.6, 0.3, ("tt", 1))])
def test_the_greatest_difference_in_both_orders(first, second, worst):
    fine = values()
    relaxed = dict(fine)
    relaxed["tt", 1] += first
    relaxed["tt", 2] += second
    assert trip_step.compare(runs(fine), runs(relaxed)).worst == worst


@pytest.mark.parametrize("missing_in", ["fine", "relaxed"])
def test_a_start_on_one_deck_only_is_a_miss(missing_in):
    fine, relaxed = values(), values()
    (fine if missing_in == "fine" else relaxed)["ss_cold", 1] = None
    result = trip_step.compare(runs(fine), runs(relaxed))
    assert result.lost == [("ss_cold", 1)] and not result.met


def test_decks_with_different_runs_fail():
    fine, relaxed = values(), values()
    del relaxed["tt", 2]
    with pytest.raises(TripStepError, match="different corners or samples"):
        trip_step.compare(runs(fine), runs(relaxed))


def test_the_report_shows_both_corners_side_by_side():
    fine = values()
    relaxed = {key: value + 0.01 for key, value in fine.items()}
    text = trip_step.report(runs(fine), runs(relaxed), CORNERS, 2, "`signoff sim ...` on commit abc1234")
    assert "commit abc1234" in text and "Result: met." in text
    assert "## Each run at tt" in text and "## Each run at ss_cold" in text
    assert "| 2 | 132.000 | 132.010 | +0.0100 |" in text
