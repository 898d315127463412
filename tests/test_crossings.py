# ==============================================================================
# test_crossings.py       variants and summaries of tools/crossings.py
# ==============================================================================
import os
import subprocess

import pytest

import crossings

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class FakeSignoff:
    """Stands in for signoff sim: one row line a run, none for the runs listed in silent."""

    def __init__(self, silent=()):
        self.calls = []
        self.silent = set(silent)

    def __call__(self, command, **options):
        self.calls.append(command)
        config, bench, corner = command[2], command[3], command[5]
        if (config, bench, corner) in self.silent:
            return subprocess.CompletedProcess(command, 2, "error: no deck\n", "")
        row = f"row {bench}_{os.path.basename(config)}, met: 1 at {corner}"
        return subprocess.CompletedProcess(command, 1, f"{row}\nSIGNOFF FAIL\n", "")


@pytest.fixture
def signoff(monkeypatch):
    fake = FakeSignoff()
    monkeypatch.setattr(crossings.subprocess, "run", fake)
    return fake


def summary(folder, variant):
    with open(os.path.join(folder, variant, "summary.txt")) as handle:
        return handle.read().splitlines()


def test_each_variant_has_its_own_configuration():
    assert crossings.CONFIGS == {"apareg": "crossings/apareg_crossings.toml",
                                 "apareg30": "crossings/apareg30_crossings.toml"}
    for path in crossings.CONFIGS.values():
        assert os.path.isfile(os.path.join(ROOT, path))


def test_default_runs_both_variants_into_their_own_folders(signoff, tmp_path):
    assert crossings.main(["--out", str(tmp_path), "--benches", "quiescent"]) == 0
    assert len(signoff.calls) == 2 * len(crossings.CORNERS)
    for variant, config in crossings.CONFIGS.items():
        runs = [call for call in signoff.calls if call[2] == config]
        assert sorted(call[5] for call in runs) == sorted(crossings.CORNERS)
        assert all(call[-1] == os.path.join(str(tmp_path), variant, f"quiescent.{call[5]}") for call in runs)
        rows = summary(tmp_path, variant)
        assert rows == [f"row quiescent_{os.path.basename(config)}, met: 1 at {corner}"
                        for corner in crossings.CORNERS]


def test_one_variant(signoff, tmp_path):
    assert crossings.main(["--out", str(tmp_path), "--variant", "apareg30", "--benches", "function,loops"]) == 0
    assert {call[2] for call in signoff.calls} == {"crossings/apareg30_crossings.toml"}
    assert sorted(call[3] for call in signoff.calls) == ["function"] * 7 + ["loops"] * 7
    assert os.listdir(tmp_path) == ["apareg30"]
    rows = summary(tmp_path, "apareg30")
    assert [row.split("_")[0] for row in rows] == ["row function"] * 7 + ["row loops"] * 7


def test_every_run_takes_one_job(signoff, tmp_path):
    crossings.main(["--out", str(tmp_path), "--variant", "apareg", "--benches", "line"])
    assert all(call[:2] == ["signoff", "sim"] and call[6:8] == ["-j", "1"] for call in signoff.calls)


def test_unknown_variant_fails(signoff, tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        crossings.main(["--out", str(tmp_path), "--variant", "apareg20"])
    assert stop.value.code == 2
    assert "apareg20" in capsys.readouterr().err
    assert signoff.calls == []
    assert os.listdir(tmp_path) == []


@pytest.mark.parametrize("variant, other", [("apareg", "apareg30"), ("apareg30", "apareg")])
def test_run_without_a_row_fails_in_its_own_summary(monkeypatch, tmp_path, variant, other):
    fake = FakeSignoff(silent=[(crossings.CONFIGS[variant], "psrr", "tt_lowrc")])
    monkeypatch.setattr(crossings.subprocess, "run", fake)
    assert crossings.main(["--out", str(tmp_path), "--benches", "psrr"]) == 1
    failed = summary(tmp_path, variant)
    assert "psrr tt_lowrc: run failed" in failed
    assert len([line for line in failed if line.startswith("row ")]) == 6
    assert len(summary(tmp_path, other)) == 7
    assert not any("failed" in line for line in summary(tmp_path, other))
