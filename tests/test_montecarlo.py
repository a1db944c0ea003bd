import statistics as stats
import xml.etree.ElementTree as ElementTree

import pytest

from bobfront import ROOT
from bobfront.studies import montecarlo
from bobfront.studies.montecarlo import MonteCarloError, Sample


def runs(folder, logs):
    for index, text in logs.items():
        run = folder / f"tt_sample_{index}"
        run.mkdir(parents=True)
        if text is not None:
            (run / "run.log").write_text(text)
    return folder


def good(value):
    return f"No. of Data Rows : 5386\ntrip_v              =  {value / 1000:e}\ntrip_mv = {value:.10e}\n"


MISSED = "No. of Data Rows : 22180\nerror: v(START) never crosses 0.9 (rise) after 5n\n"


def test_collect_reads_values_and_misses(tmp_path):
    folder = runs(tmp_path, {1: good(131.2), 2: MISSED, 3: good(128.4)})
    samples = montecarlo.collect(folder, 3)
    assert [sample.trip_mv for sample in samples] == [pytest.approx(131.2), None, pytest.approx(128.4)]
    assert samples[1].reason == "v(START) never crosses 0.9 (rise) after 5n"


@pytest.mark.parametrize("logs, count, message", [
    ({1: good(130), 2: "trip_mv = abc\n"}, 2, "is not a number"),
    ({1: good(130), 2: "trip_mv = nan\n"}, 2, "is not finite"),
    ({1: good(130), 2: "No. of Data Rows : 3\n"}, 2, "neither trip_mv nor an error"),
    ({1: good(130), 2: good(130) + good(131)}, 2, "prints trip_mv 2 times"),
    ({1: good(130), 2: None}, 2, "run.log is missing"),
    ({1: good(130), 3: good(131)}, 2, "not exactly samples 1 to 2"),
    ({1: good(130), 2: good(131)}, 3, "not exactly samples 1 to 3"),
], ids=["garbled", "nan", "no_line", "twice", "no_log", "gap", "short"])
def test_collect_refuses_a_bad_run(tmp_path, logs, count, message):
    folder = runs(tmp_path, logs)
    with pytest.raises(MonteCarloError, match=message):
        montecarlo.collect(folder, count)


def test_collect_without_a_folder_fails(tmp_path):
    with pytest.raises(MonteCarloError, match="no runs"):
        montecarlo.collect(tmp_path / "nothing", 2)


@pytest.mark.parametrize("values, least_at, greatest_at", [
    ([120.0, 140.0, 130.0], 0, 1),
    ([140.0, 120.0, 130.0], 1, 0),
])
def test_statistics_in_both_orders(values, least_at, greatest_at):
    result = montecarlo.statistics(values)
    assert (result["least_at"], result["greatest_at"]) == (least_at, greatest_at)
    assert (result["least"], result["greatest"]) == (120.0, 140.0)
    assert result["mean"] == pytest.approx(stats.mean(values))
    assert result["sigma"] == pytest.approx(stats.stdev(values))


def test_statistics_of_one_value_fails():
    with pytest.raises(MonteCarloError, match="too few"):
        montecarlo.statistics([130.0])


def test_histogram_counts_every_value_once():
    assert montecarlo.histogram([80.0, 81.9, 82.0, 99.9, 100.0], 80, 100, 10) == [2, 1, 0, 0, 0, 0, 0, 0, 0, 2]
    with pytest.raises(MonteCarloError, match="outside"):
        montecarlo.histogram([79.9], 80, 100, 10)


def test_svg_is_well_formed_and_marks_the_limits():
    text = montecarlo.svg([118.0, 131.0, 133.5, 176.0], (80, 180), "trip")
    root = ElementTree.fromstring(text)
    labels = [element.text for element in root.iter() if element.tag.endswith("text")]
    assert "80 mV" in labels and "180 mV" in labels
    bars = [element for element in root.iter() if element.tag.endswith("rect")]
    assert len(bars) == 1 + 4


def test_report_leaves_out_the_misses_and_lists_them():
    samples = [Sample(1, 130.0), Sample(2, None, "v(START) never crosses 0.9 (rise) after 5n"),
               Sample(3, 136.0), Sample(4, 124.0)]
    text = montecarlo.report(samples, (80, 180), "`signoff sim` on commit abc", "figure.svg")
    assert "| samples with a trip point | 3 of 4 |" in text
    assert "| mean | 130.00 mV |" in text
    assert "| sigma | 6.00 mV |" in text
    assert "| least | 124.00 mV (sample 4) |" in text
    assert "| greatest | 136.00 mV (sample 3) |" in text
    assert "| 2 | v(START) never crosses 0.9 (rise) after 5n |" in text
    assert "Run: `signoff sim` on commit abc" in text


def test_window_is_the_specification_row():
    assert montecarlo.window(ROOT / "signoff/frontend_sky130.limits.toml") == (80.0, 180.0)


@pytest.mark.parametrize("text, message", [
    ("[[spec]\nname = 1\n", "frontend"),
    ('[[spec]]\nname = "area"\nmax = 400\n', "no trip_point row"),
    ('[[spec]]\nname = "trip_point"\nmax = 180\n', "no min and max"),
], ids=["garbled", "no_row", "no_min"])
def test_window_refuses_a_bad_specification(tmp_path, text, message):
    limits = tmp_path / "frontend_nokit.limits.toml"
    limits.write_text(text)
    with pytest.raises(MonteCarloError, match=message):
        montecarlo.window(limits)


def test_window_without_a_file_fails(tmp_path):
    with pytest.raises(MonteCarloError, match="missing"):
        montecarlo.window(tmp_path / "frontend_nokit.limits.toml")
