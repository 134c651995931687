# ============================================================================
# test_records.py  Bench times from a signoff run folder
# ============================================================================

import importlib.util
import os
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("records", ROOT / "scripts" / "records.py")
records = importlib.util.module_from_spec(spec)
spec.loader.exec_module(records)


def run_folder(root, bench, run, start, end, deck="run.sp", log="run.log"):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    for name, when in ((deck, start), (log, end)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (when, when))


def rows(out):
    return [line.split() for line in out.splitlines() if line and not line.startswith("=")][1:]


def test_times_add_up_by_bench(tmp_path, capsys):
    run = tmp_path / "jeltia"
    run_folder(run, "psr", "tt", 1000, 1020)
    run_folder(run, "psr", "slow_hot", 1000, 1040)
    run_folder(run, "model", "tt", 1000, 1057, "command.log.cmd", "command.log")
    assert records.main(["times", str(run)]) == 0
    table = rows(capsys.readouterr().out)
    assert ["jeltia", "model", "1", "57", "57"] in table
    assert ["jeltia", "psr", "2", "30", "60"] in table
    assert table[-1] == ["all", "117"]


def test_run_without_its_log_fails(tmp_path, capsys):
    run = tmp_path / "jeltia"
    (run / "spec" / "psr" / "tt").mkdir(parents=True)
    (run / "spec" / "psr" / "tt" / "run.sp").write_text("x\n")
    assert records.main(["times", str(run)]) == 1


def test_folder_without_runs_fails(tmp_path):
    assert records.main(["times", str(tmp_path / "missing")]) == 1
