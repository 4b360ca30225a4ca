"""The sample table of the mismatch make targets."""

import pytest

from measure.samples import collect, table
from measure.waveform import MeasureError

NAMES = ["recovery_ns", "droop_mv"]


def sample(root, name, text):
    folder = root / name
    folder.mkdir()
    if text is not None:
        (folder / "post.log").write_text(text)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_and_count_over_the_limit_in_either_order(tmp_path, order):
    values = {1: 140.0, 2: 60.0}
    for index in order:
        sample(tmp_path, f"ss_hot_sample_{index}", f"recovery_ns = {values[index]}\ndroop_mv = 70\n")
    sample(tmp_path, "ss_hot", "recovery_ns = 1\ndroop_mv = 1\n")
    rows = collect(tmp_path)
    assert [(corner, index) for corner, index, _, _ in rows] == [("ss_hot", 1), ("ss_hot", 2)]
    text = table(rows, NAMES, "recovery_ns", 100)
    assert "| ss_hot | 2 | 1 | 140 | 0 |" in text
    assert text.count("over the limit") == 1


def test_failed_and_garbled_runs_are_listed(tmp_path):
    sample(tmp_path, "ff_hot_sample_1", None)
    sample(tmp_path, "ff_hot_sample_2", "recovery_ns = fast\ndroop_mv = 70\n")
    sample(tmp_path, "ff_hot_sample_3", "error: step: the signal ends at 0.8600, outside 0.8750 to 0.9250\n")
    text = table(collect(tmp_path), NAMES, "recovery_ns", 100)
    assert "failed: no post.log" in text
    assert "failed: garbled line 'recovery_ns = fast'" in text
    assert "failed: error: step: the signal ends" in text
    assert "| ff_hot | 3 | 0 |  | 3 |" in text


def test_missing_folder_or_figure_fails(tmp_path):
    with pytest.raises(MeasureError):
        collect(tmp_path / "absent")
    with pytest.raises(MeasureError):
        collect(tmp_path)
    sample(tmp_path, "tt_sample_1", "recovery_ns = 50\n")
    with pytest.raises(MeasureError, match="no droop_mv"):
        table(collect(tmp_path), NAMES, "recovery_ns", 100)


def run_main(monkeypatch, capsys, *arguments):
    from measure import samples
    monkeypatch.setattr("sys.argv", ["samples", *arguments])
    with pytest.raises(SystemExit) as stop:
        samples.main()
        raise SystemExit(0)
    return stop.value.code, capsys.readouterr()


def test_static_samples_are_held_to_30_mv(tmp_path, monkeypatch, capsys):
    sample(tmp_path, "ff_hot_sample_1", "error_mv = 31.5\nmoves = 0\ndescent_extra = 0\n")
    sample(tmp_path, "ff_hot_sample_2", "error_mv = 12\nmoves = 2\ndescent_extra = 0\n")
    code, output = run_main(monkeypatch, capsys, str(tmp_path), "static")
    assert code == 0
    assert "| ff_hot | 2 | 1 | 31.5 | 0 |" in output.out


def test_unknown_bench_fails(tmp_path, monkeypatch, capsys):
    sample(tmp_path, "tt_sample_1", "error_mv = 1\n")
    code, output = run_main(monkeypatch, capsys, str(tmp_path), "ripple")
    assert code == 1
    assert "no sample table for bench 'ripple'" in output.err
