# ---------------------------------------------------------------------------
# tests/test_offsetstats.py  offset campaign statistics
# ---------------------------------------------------------------------------
import pytest

from nerve_split import offsetstats


def campaign(tmp_path, samples, corner="sf"):
    for number, text in samples.items():
        folder = tmp_path / "spec" / "offset" / f"{corner}_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    return tmp_path


def log(zero, one):
    return f"t_sae = 1.0e-09\noffset0_mv = {zero:.10e}\noffset1_mv = {one:.10e}\n"


def test_known_statistics(tmp_path):
    folder = campaign(tmp_path, {1: log(2.0, -10.0), 2: log(4.0, 30.0), 3: log(-6.0, 10.0)})
    lines, failures = offsetstats.report(folder, [20.0, 40.0])
    assert failures == 0
    assert lines[0] == "sf offset0_mv: 3 samples, mean 0.00, sigma 5.29, worst -6.00 (sample 3), 0 at or beyond 10"
    assert lines[1] == "sf offset1_mv: 3 samples, mean 10.00, sigma 20.00, worst 30.00 (sample 2), 1 at or beyond 20"


def test_worst_is_found_in_either_order():
    assert offsetstats.statistics([1.0, -9.0, 5.0])[2] == 1
    assert offsetstats.statistics([-9.0, 1.0, 5.0])[2] == 0
    assert offsetstats.statistics([5.0, 1.0, -9.0])[2] == 2


def test_failed_and_garbled_samples_are_counted(tmp_path):
    folder = campaign(tmp_path, {1: log(1.0, 1.0), 2: log(3.0, 2.0), 3: "Error: the trip point lies outside\n",
                                 4: "offset0_mv = x\noffset1_mv = 1.0\n"})
    lines, failures = offsetstats.report(folder)
    assert failures == 2
    assert lines[-1] == "sf: 2 failed samples: 3, 4"
    assert offsetstats.main(["offsetstats", str(folder)]) == 1


def test_missing_folder_fails(tmp_path):
    assert offsetstats.main(["offsetstats", str(tmp_path)]) == 1
    with pytest.raises(offsetstats.CampaignError):
        offsetstats.statistics([1.0])
