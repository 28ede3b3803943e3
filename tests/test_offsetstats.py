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
    lines, bad = offsetstats.report(folder, 3, {"sf": (20.0, 40.0)})
    assert bad == 1
    assert lines[0] == "sf offset0_mv: 3 samples, mean 0.00, sigma 5.29, worst -6.00 (sample 3), 0 at or beyond 10"
    assert lines[1] == "sf offset1_mv: 3 samples, mean 10.00, sigma 20.00, worst 30.00 (sample 2), 1 at or beyond 20"
    assert offsetstats.main(["offsetstats", str(folder), "3", "sf=20,80"]) == 0
    assert offsetstats.main(["offsetstats", str(folder), "3", "sf=20,40"]) == 1


def test_limits_belong_to_their_read(tmp_path):
    folder = campaign(tmp_path, {1: log(9.0, 1.0), 2: log(1.0, 1.0)})
    assert offsetstats.report(folder, 2, {"sf": (20.0, 100.0)})[1] == 0
    assert offsetstats.report(folder, 2, {"sf": (100.0, 1.0)})[1] == 2


def test_worst_is_found_in_either_order():
    assert offsetstats.statistics([1.0, -9.0, 5.0])[2] == 1
    assert offsetstats.statistics([-9.0, 1.0, 5.0])[2] == 0
    assert offsetstats.statistics([5.0, 1.0, -9.0])[2] == 2


def test_failed_and_garbled_samples_are_counted(tmp_path):
    folder = campaign(tmp_path, {1: log(1.0, 1.0), 2: log(3.0, 2.0), 3: "Error: the trip point lies outside\n",
                                 4: "offset0_mv = x\noffset1_mv = 1.0\n"})
    lines, bad = offsetstats.report(folder, 4, {"sf": (100.0, 100.0)})
    assert bad == 2
    assert lines[-1] == "sf: 2 failed samples: 3, 4"
    assert offsetstats.main(["offsetstats", str(folder), "4", "sf=100,100"]) == 1


def test_missing_samples_and_corners_fail(tmp_path):
    folder = campaign(tmp_path, {1: log(1.0, 1.0), 2: log(3.0, 2.0)})
    lines, bad = offsetstats.report(folder, 3, {"sf": (100.0, 100.0)})
    assert bad == 1 and lines[-1] == "sf: 1 samples missing of 3"
    with pytest.raises(offsetstats.CampaignError):
        offsetstats.report(folder, 2, {"fs": (100.0, 100.0)})
    assert offsetstats.main(["offsetstats", str(folder), "2", "sf=100"]) == 1


def test_missing_folder_fails(tmp_path):
    assert offsetstats.main(["offsetstats", str(tmp_path), "2", "sf=1,1"]) == 1
    with pytest.raises(offsetstats.CampaignError):
        offsetstats.statistics([1.0])
