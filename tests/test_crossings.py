import datetime
import os
from pathlib import Path

import pytest

from omega_lna import crossings

CASES = Path(__file__).parent / "cases" / "crossings"


def job_named(name):
    return next(job for job in crossings.all_jobs() if job.name == name)


def lines_by_row(lines, case):
    return {line.row.name: line for line in lines if line.case == case}


# VALUES FILE
def test_good_values_are_read_by_row():
    values = crossings.read_values(CASES / "values" / "good.csv")
    assert values["s11"] == [(-11.5, "fast_hot_low code=0.0"), (-10.9, "fast_hot_low code=15.0")]
    assert values["trim_yield"] == [(0.9, "fast_hot_low, mean of 20 samples")]


@pytest.mark.parametrize("name, words", [
    ("missing.csv", "is missing"),
    ("empty.csv", "header"),
    ("bad_header.csv", "header"),
    ("short_line.csv", "line 2 has 3 fields"),
    ("bad_number.csv", "line 3 holds no number"),
    ("not_finite.csv", "not finite"),
])
def test_missing_or_garbled_values_are_refused(name, words):
    with pytest.raises(crossings.RecordError, match=words):
        crossings.read_values(CASES / "values" / name)


def test_garbled_record_is_refused():
    with pytest.raises(crossings.RecordError, match="not readable JSON"):
        crossings.load_record(CASES / "garbled_record")


def test_absent_record_is_empty(tmp_path):
    assert crossings.load_record(tmp_path) == {}


def test_saving_one_entry_keeps_the_other_runners_entries(tmp_path):
    crossings.save_entry({"mismatch_tone_slow_hot": {"status": "running"}}, "mismatch_tone_slow_hot", tmp_path)
    crossings.save_entry({"crossings_typ_hot_low": {"status": "finished"}}, "crossings_typ_hot_low", tmp_path)
    assert crossings.load_record(tmp_path) == {"mismatch_tone_slow_hot": {"status": "running"},
                                               "crossings_typ_hot_low": {"status": "finished"}}
    assert sorted(path.name for path in tmp_path.iterdir()) == ["record.json", "record.lock"]


# WHERE STRINGS
def test_where_gives_code_and_sample():
    assert crossings.describe_where("slow_hot code=15 sample 7") == "code 15, sample 7"
    assert crossings.describe_where("fast_hot_low code=0.0") == "code 0"
    assert crossings.describe_where("fast_hot_low, mean of 20 samples") == ""


def test_corner_is_the_first_word():
    corners = ("typ_hot_low", "typ_hot_high")
    assert crossings.corner_of("typ_hot_high code=15.0", corners) == "typ_hot_high"
    assert crossings.corner_of("typ_hot_low, mean of 20 samples", corners) == "typ_hot_low"
    assert crossings.corner_of("typ code=15", corners) is None


# JUDGING ONE JOB
def test_sparam_job_judges_the_worst_code():
    job = job_named("crossings_sparam")
    lines = crossings.lines_of_job(job, CASES / "finished", crossings.config_rows(job.config))
    hot = lines_by_row(lines, "fast_hot_low")
    assert hot["s11"].worst == -10.9 and hot["s11"].where == "code 15" and hot["s11"].status == "pass"
    assert hot["stability"].worst == 0.96 and hot["stability"].status == "fail"
    assert hot["stability_mu"].worst == 1.05 and hot["stability_mu"].status == "pass"


def test_row_without_value_fails_with_the_printed_reason():
    job = job_named("crossings_sparam")
    lines = crossings.lines_of_job(job, CASES / "finished", crossings.config_rows(job.config))
    cold = lines_by_row(lines, "typ_cold_low")
    assert cold["stability"].status == "pass"
    assert cold["stability_mu"].status == "fail" and cold["stability_mu"].worst is None
    assert "no line 'mu_min = number' was printed" in cold["stability_mu"].note


def test_case_that_printed_nothing_fails():
    job = job_named("crossings_sparam")
    lines = crossings.lines_of_job(job, CASES / "finished", crossings.config_rows(job.config))
    assert all(line.status == "fail" and line.worst is None for line in lines if line.case == "typ_hot_high")


def test_missing_values_file_fails_every_row():
    job = job_named("crossings_sparam")
    lines = crossings.lines_of_job(job, CASES / "lost", crossings.config_rows(job.config))
    assert len(lines) == 3 * len(job.corners)
    assert all(line.status == "fail" and "values.csv is missing" in line.note for line in lines)


def test_tone_and_trim_rows_at_a_tone_crossing():
    job = job_named("crossings_typ_cold_low")
    lines = lines_by_row(crossings.lines_of_job(job, CASES / "finished", crossings.config_rows(job.config)),
                         "typ_cold_low")
    assert lines["m5_vds"].status == "fail" and lines["m5_vds"].where == "code 15"
    assert lines["trim_reach_high"].status == "pass"
    assert lines["flatness"].status == "fail (stretch)"
    assert lines["s21"].sample == "" and "trim_yield" not in lines


def test_tone_runs_only_at_its_crossings():
    tone = [job.corners[0] for job in crossings.crossing_jobs() if "tone" in job.benches]
    assert sorted(tone) == sorted(crossings.TONE_CROSSINGS)
    trim = [job.corners[0] for job in crossings.crossing_jobs() if "trim" in job.benches]
    assert sorted(trim) == sorted(name for name, _ in crossings.CROSSINGS)


def test_sparam_runs_every_code_at_every_crossing():
    job = job_named("crossings_sparam")
    assert job.at == "code=" + ",".join(str(code) for code in range(16))
    assert set(job.corners) == {name for name, _ in crossings.CROSSINGS}


def test_mismatch_row_names_its_worst_sample():
    job = job_named("mismatch_sparam_slow_hot")
    lines = lines_by_row(crossings.lines_of_job(job, CASES / "finished", crossings.config_rows(job.config)),
                         "slow_hot")
    assert lines["s11"].worst == -9.9 and lines["s11"].sample == "code 15, sample 1"
    assert lines["stability_mu"].worst == 1.061 and lines["stability_mu"].sample == "code 15, sample 2"
    assert all(line.status == "pass" for line in lines.values())


# DOCUMENT
@pytest.fixture
def text():
    record = crossings.load_record(CASES / "finished")
    return crossings.document(record, CASES / "finished")


def test_document_says_it_is_generated(text):
    assert "Generated by omega_lna/crossings.py" in text


def test_document_lists_failures(text):
    assert "- fast_hot_low, stability: 0.96 at code 15 against at least 1." in text
    assert "- typ_cold_low, m5_vds: 0.19 V at code 15 against at least 0.2 V." in text
    assert "- typ_cold_low, flatness: 3.4 dB against at most 3 dB." in text


def test_document_lists_jobs_not_run_with_their_reason(text):
    assert "mismatch_tone_slow_hot (slow_hot, tone) was not run: its last run would have started" in text
    assert "mismatch_tone_fast_cold (fast_cold, tone) was not run: no record of a run." in text
    not_run = [line for line in text.splitlines() if line.startswith("slow_hot ") and "not run" in line]
    assert {line.split()[1] for line in not_run} == {"trim_reach_high", "m5_vds"}


def test_document_gives_commands_times_and_tree_state(text):
    assert "    signoff sim verify/lna_mismatch.toml sparam --corner slow_hot --samples 20" in text
    assert "2026-01-05 10:01 UTC  2026-01-05 10:20 UTC  19" in text
    assert "commit abc1234" in text
    assert "uncommitted changes to benches/tone.sp" in text


def test_report_fails_on_failed_and_missing_cases(tmp_path):
    document = tmp_path / "crossings.rst"
    result = crossings.main(["report", "--work", str(CASES / "finished"), "--document", str(document)])
    assert result == 1
    assert document.read_text().startswith("Corner crossings and mismatch\n")


def test_report_on_lost_values_fails(tmp_path):
    document = tmp_path / "crossings.rst"
    result = crossings.main(["report", "--work", str(CASES / "lost"), "--document", str(document)])
    assert result == 1
    assert "values.csv is missing" in document.read_text()


# RUNNING
def test_job_past_the_limit_is_recorded_as_not_run(tmp_path, monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("a job past the limit was started")

    monkeypatch.setattr(crossings.subprocess, "run", refuse)
    job = job_named("mismatch_tone_slow_hot")
    record = {}
    # the limit falls a minute before the job's last run would start
    stop_at = crossings.now() + datetime.timedelta(minutes=job.minutes_to_last_start() - 1)
    entry = crossings.run_job(job, record, stop_at, tmp_path)
    assert entry["status"] == "not run" and "limit on new runs" in entry["reason"]
    assert crossings.load_record(tmp_path)["mismatch_tone_slow_hot"]["status"] == "not run"


def test_commands_keep_to_four_cores_and_own_folders():
    jobs = crossings.all_jobs()
    assert all(job.command()[-4:-2] == ["-j", "4"] for job in jobs)
    outs = [job.command()[-1] for job in jobs]
    assert len(set(outs)) == len(outs)
    assert all(out.startswith("build/crossings/runs/") for out in outs)


def test_document_prints_the_notes_on_the_runs(text):
    assert "Events during the runs:" in text
    assert "- The first attempt was stopped before it wrote its values." in text


def test_samples_come_from_the_rows_only():
    assert not any("--samples" in job.command() for job in crossings.all_jobs())


def test_finished_job_is_not_run_again(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("a finished job was started again")

    monkeypatch.setattr(crossings.subprocess, "run", refuse)
    record = crossings.load_record(CASES / "finished")
    job = job_named("crossings_sparam")
    entry = crossings.run_job(job, record, None, CASES / "finished")
    assert entry["finished"] == "2026-01-05 10:01 UTC"


def test_job_that_ran_on_after_its_runner_is_adopted():
    record = crossings.load_record(CASES / "adopted")
    entry = record["crossings_typ_cold_high"]
    assert crossings.adopt(job_named("crossings_typ_cold_high"), entry, CASES / "adopted")
    assert entry["status"] == "finished" and entry["returncode"] is None
    assert crossings.finished(job_named("crossings_typ_cold_high"), entry, CASES / "adopted")


def test_job_still_running_is_not_adopted():
    entry = {"status": "running", "started": "2026-01-05 10:01 UTC"}
    assert not crossings.adopt(job_named("crossings_typ_cold_low"), entry, CASES / "finished")
    assert not crossings.finished(job_named("crossings_typ_cold_low"), entry, CASES / "finished")


def test_deadline_follows_the_last_like_job():
    job = job_named("crossings_slow_hot_res_bcs_cap_bcs")
    record = {"crossings_typ_cold_low": {"status": "finished", "started": "2026-01-05 10:00 UTC",
                                         "finished": "2026-01-05 10:40 UTC"}}
    assert crossings.minutes_to_last_start(job, record) == pytest.approx(39.0)
    assert crossings.minutes_to_last_start(job, {}) == pytest.approx(job.minutes_to_last_start())


def test_a_job_whose_run_folders_are_still_written_counts_as_running(tmp_path):
    job = job_named("mismatch_tone_fast_cold")
    log, wave = job.log(tmp_path), job.out(tmp_path) / "spec" / "tone" / "fast_cold_code_15_sample_1" / "tone_wave.txt"
    for path in (log, wave):
        path.parent.mkdir(parents=True)
        path.write_text("")
    assert crossings.still_running(job, {"status": "running"}, tmp_path)
    assert not crossings.still_running(job, {"status": "finished"}, tmp_path)
    quiet = crossings.now().timestamp() - (crossings.LIVE_MINUTES + 1) * 60
    for path in (log, wave, *wave.parents):
        if tmp_path in path.parents:
            os.utime(path, (quiet, quiet))
    assert not crossings.still_running(job, {"status": "running"}, tmp_path)


def test_job_started_by_another_runner_is_not_started_again(tmp_path, monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("a job that another runner had started was started again")

    monkeypatch.setattr(crossings.subprocess, "run", refuse)
    job = job_named("mismatch_sparam_slow_cold")
    wave = job.out(tmp_path) / "spec" / "sparam" / "slow_cold_sample_1" / "run.sp"
    wave.parent.mkdir(parents=True)
    wave.write_text("")
    crossings.save_entry({job.name: {"status": "running", "started": "2026-01-05 10:00 UTC"}}, job.name, tmp_path)
    entry = crossings.run_job(job, {}, None, tmp_path)
    assert entry["status"] == "running"
