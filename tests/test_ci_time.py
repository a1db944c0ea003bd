import json
import os

import pytest

from bobfront.studies import ci_time
from bobfront.studies.ci_time import CiTimeError

LOG = """Ran 353 tests
CI: step 'make test' took 61 s, exit 0
CI: step 'make build' took 40 s, exit 0
SIGNOFF OPEN frontend_sky130 (not signed off)
CI: step 'signoff frontend_sky130' took 502 s, exit 0
== signoff/pending
"""


def test_steps_are_read_in_order():
    found = ci_time.steps(LOG, ["frontend_sky130"])
    assert [(step.name, step.seconds, step.status) for step in found] == [
        ("make test", 61, 0), ("make build", 40, 0), ("signoff frontend_sky130", 502, 0)]


@pytest.mark.parametrize("log, message", [
    (LOG.replace("CI: step 'make build' took 40 s, exit 0\n", ""), "'make build' is printed 0 times"),
    (LOG + "CI: step 'make test' took 3 s, exit 0\n", "'make test' is printed 2 times"),
    (LOG.replace("took 40 s", "took forty s"), "unreadable step line"),
    ("", "'make test' is printed 0 times"),
], ids=["missing", "twice", "garbled", "empty"])
def test_a_bad_step_log_fails(log, message):
    with pytest.raises(CiTimeError, match=message):
        ci_time.steps(log, ["frontend_sky130"])


def test_a_second_configuration_must_be_timed_too():
    with pytest.raises(CiTimeError, match="'signoff frontend_sg13g2' is printed 0 times"):
        ci_time.steps(LOG, ["frontend_sky130", "frontend_sg13g2"])


def run(folder, seconds, cmd=True, log=True):
    folder.mkdir(parents=True)
    if cmd:
        (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
        os.utime(folder / "run.log.cmd", (100.0, 100.0))
    if log:
        (folder / "run.log").write_text("trip_mv = 130\n")
        os.utime(folder / "run.log", (100.0 + seconds, 100.0 + seconds))


def test_bench_times_are_summed_over_runs(tmp_path):
    run(tmp_path / "trip" / "tt", 2.0)
    run(tmp_path / "trip" / "tt_sample_1", 1.5)
    run(tmp_path / "supply" / "tt", 0.5)
    (tmp_path / "table.md").write_text("")
    found = {bench.name: (bench.runs, bench.seconds) for bench in ci_time.benches(tmp_path)}
    assert found == {"supply": (1, pytest.approx(0.5)), "trip": (2, pytest.approx(3.5))}


@pytest.mark.parametrize("cmd, log", [(False, True), (True, False)], ids=["no_command", "no_log"])
def test_a_run_without_its_files_fails(tmp_path, cmd, log):
    run(tmp_path / "trip" / "tt", 2.0, cmd=cmd, log=log)
    with pytest.raises(CiTimeError, match="no run.log.cmd or no run.log"):
        ci_time.benches(tmp_path)


def test_an_empty_bench_or_spec_folder_fails(tmp_path):
    with pytest.raises(CiTimeError, match="no spec runs"):
        ci_time.benches(tmp_path / "spec")
    (tmp_path / "spec" / "trip").mkdir(parents=True)
    with pytest.raises(CiTimeError, match="holds no runs"):
        ci_time.benches(tmp_path / "spec")


def test_checks_come_from_the_report(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"drc": {"status": "pass", "seconds": 5.9},
                                           "spec": {"status": "open", "seconds": 269.4}}}))
    assert ci_time.checks(path) == {"drc": ("pass", 5.9), "spec": ("open", 269.4)}


@pytest.mark.parametrize("text", ["{", json.dumps({"verdict": "open"}),
                                  json.dumps({"checks": {"drc": {"status": "pass"}}})],
                         ids=["garbled", "no_checks", "no_seconds"])
def test_a_bad_report_fails(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(CiTimeError, match="no checks with status and seconds"):
        ci_time.checks(path)


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(CiTimeError, match="is missing"):
        ci_time.checks(tmp_path / "report.json")


def test_the_report_names_the_commit_and_every_time():
    found = ci_time.steps(LOG, ["frontend_sky130"])
    runs = {"frontend_sky130": ({"spec": ("open", 269.4)},
                                [ci_time.Bench("supply", 7, 4.2), ci_time.Bench("trip", 287, 415.8)])}
    text = ci_time.report("abc1234", 0, 620.4, found, runs, "taskset -c 0,1 .ci/run")
    assert "commit abc1234" in text and "took 10 min 20 s" in text
    assert "| signoff frontend_sky130 | 8 min 22 s | 0 |" in text
    assert "| trip | 287 | 415.8 | 1.45 | 99% |" in text
    assert "| all | 294 | 420.0 | | |" in text
