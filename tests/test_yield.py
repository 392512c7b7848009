"""Trim yield script tests"""

import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# load the scripts from design/, which is not a package
sys.path.insert(0, str(ROOT / "design"))
spec = importlib.util.spec_from_file_location("trim_yield", ROOT / "design" / "trim_yield.py")
trim_yield = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_yield)
sys.modules.setdefault("trim_yield", trim_yield)
spec = importlib.util.spec_from_file_location("trim_yield_transistors",
                                              ROOT / "design" / "trim_yield_transistors.py")
transistors = importlib.util.module_from_spec(spec)
spec.loader.exec_module(transistors)

TAGS = list(trim_yield.CONDITIONS)
LIMIT = 5.0
GAIN = (-1.5, 1.5)


def record(seed, errors, gains=(0.0, 0.0, 0.0, 0.0), code=8):
    """A sample with the given f0 errors (%) and gains (dB), in condition order."""
    values = {"seed": seed, "reason": "", "attempts": 1, "mid_f0_mhz": 70.0, "code": code,
              "residual_pct": 1.4, "folder": f"build/yield/model/seed{seed:04d}"}
    for tag, error, gain in zip(TAGS, errors, gains):
        values[f"f0_mhz_{tag}"] = 70.0 * (1 + error / 100)
        values[f"f0_err_pct_{tag}"] = error
        values[f"gain_db_{tag}"] = gain
    values["worst_err_pct"] = max(errors)
    values["status"] = trim_yield.sample_status(errors, LIMIT)
    values.update({f"stat_{name}": 1.0 for name in trim_yield.STAT_PROBES})
    return values


def test_sample_within_and_outside_in_both_orders():
    assert trim_yield.sample_status([1.0, 2.0, 4.9, 5.0], LIMIT) == "within"
    assert trim_yield.sample_status([5.0, 4.9, 2.0, 1.0], LIMIT) == "within"
    assert trim_yield.sample_status([5.1, 1.0, 1.0, 1.0], LIMIT) == "outside"
    assert trim_yield.sample_status([1.0, 1.0, 1.0, 5.1], LIMIT) == "outside"


def test_missing_error_fails_the_sample():
    assert trim_yield.sample_status([1.0, None, 1.0, 1.0], LIMIT) == "failed"
    assert trim_yield.sample_status([1.0, 1.0, math.nan, 1.0], LIMIT) == "failed"
    with pytest.raises(trim_yield.YieldError):
        trim_yield.sample_status([1.0, 1.0, 1.0], LIMIT)


def test_failed_sample_counts_as_failure():
    records = [record(1, [1, 2, 3, 4]), record(2, [1, 1, 6, 1]), trim_yield.failed_record(3, "ngspice failed")]
    summary = trim_yield.summarize(records, LIMIT, GAIN)
    assert summary["counts"] == {"within": 1, "outside": 1, "failed": 1}
    assert summary["share"] == pytest.approx(1 / 3)
    assert summary["codes"] == {8: 2}
    assert summary["worst"]["max"] == 6


def test_all_failed_gives_zero_share():
    records = [trim_yield.failed_record(seed, "no operating point") for seed in (1, 2)]
    summary = trim_yield.summarize(records, LIMIT, GAIN)
    assert summary["share"] == 0
    assert summary["worst"] is None


def test_stored_status_is_checked():
    wrong = record(1, [1, 1, 6, 1])
    wrong["status"] = "within"
    with pytest.raises(trim_yield.YieldError, match="stored as within"):
        trim_yield.summarize([wrong], LIMIT, GAIN)


def test_gain_spread_and_window():
    records = [record(1, [1, 1, 1, 1], gains=(-1.0, 0.0, 1.0, 2.0)), record(2, [1, 1, 1, 1])]
    summary = trim_yield.summarize(records, LIMIT, GAIN)
    assert summary["gain"]["min"] == -1.0
    assert summary["gain"]["max"] == 2.0
    assert summary["gain"]["mean"] == pytest.approx(0.25)
    assert summary["gain_outside"] == 1


def test_table_round_trip(tmp_path):
    records = [record(2, [1.5, 2.5, 3.5, 4.5], code=9), trim_yield.failed_record(1, "timestep too small")]
    records[1].update({"attempts": 2, "folder": "build/yield/model/seed0001"})
    path = tmp_path / "samples.csv"
    trim_yield.write_samples(records, path)
    read = trim_yield.read_samples(path)
    assert [item["seed"] for item in read] == [1, 2]
    assert read[0]["status"] == "failed" and read[0]["code"] is None and read[0]["reason"] == "timestep too small"
    assert read[1]["code"] == 9 and read[1]["f0_err_pct_hot_3v6"] == pytest.approx(4.5)


def test_missing_table_raises(tmp_path):
    with pytest.raises(trim_yield.YieldError, match="missing"):
        trim_yield.read_samples(tmp_path / "samples.csv")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("4.500000", "4.5x", 1), "garbled"),
    (lambda text: text.replace("worst_err_pct,", "worst,", 1), "no column"),
    (lambda text: text.rstrip("\n").rsplit(",", 1)[0] + "\n", "number of fields"),
    (lambda text: text + text.splitlines()[1] + "\n", "repeats seed"),
    (lambda text: text.replace(",within,", ",passed,", 1), "unknown status"),
    (lambda text: text.splitlines()[0] + "\n", "no sample"),
    (lambda text: text.replace("4.500000", "nan", 1), "not finite"),
])
def test_garbled_table_raises(tmp_path, change, message):
    path = tmp_path / "samples.csv"
    trim_yield.write_samples([record(1, [1.0, 2.0, 3.0, 4.5])], path)
    path.write_text(change(path.read_text()))
    with pytest.raises(trim_yield.YieldError, match=message):
        trim_yield.read_samples(path)


def test_nodesets_skip_passives_and_geometric_nets():
    written = "\n".join([
        "* Intermediate Transient Solution",
        ".ic v(vdd) = 3.3",
        ".ic v(xrn.vcp) = 1.2",
        ".ic v(xrn.net_5_1_223_32) = 0.4",
        ".ic v(xnet_IN.xr1a.n1) = 1.3",
        ".ic v(xnet_IN.a) = 1.3",
        ".ic v(stat_rsh_rppd) = 260",
        ".ic v(xbias1.xm1.n2) = 0.7",
    ])
    assert trim_yield.nodeset_lines(written) == [".nodeset v(vdd)=3.3", ".nodeset v(xrn.vcp)=1.2"]


def test_altered_sources_take_their_deck_values():
    control = [".control", "op", "alter @vzh_rn[dc] = hold_rn", "alter @VZ_AX[dc] = 1", ".endc"]
    body = ["vzh_rn zh_rn ref dc 0", "vz_ax z_ax ref 0.25", "vother a 0 dc 1"]
    assert trim_yield.altered_sources(control, body) == {"vzh_rn": "0", "vz_ax": "0.25"}
    with pytest.raises(trim_yield.BenchError):
        trim_yield.altered_sources(control, body[1:])


def test_transistor_pairs_need_the_model_seed():
    models = [record(1, [1, 1, 1, 1])]
    with pytest.raises(trim_yield.YieldError, match="seed 2"):
        transistors.pair(models, [record(2, [1, 1, 1, 1])])
    other = record(1, [2, 2, 2, 2])
    other["stat_rsh_rppd"] = 2.0
    assert transistors.same_draw(models[0], record(1, [2, 2, 2, 2])) == "yes"
    assert transistors.same_draw(models[0], other) == "no"


def test_worst_error_bands():
    bins = trim_yield.worst_bins([0.5, 4.2, 5.0, 5.3], LIMIT)
    assert bins[0] == ("0 to 1 %", 1)
    assert bins[4] == ("4 to 5 %", 2)
    assert bins[5] == ("above 5 %", 1)


def test_check_moves_compare_each_seed():
    sample = record(1, [1.0, 2.0, 3.0, 4.0])
    rerun = dict(sample, **{"f0_mhz_hot_3v0": sample["f0_mhz_hot_3v0"] * 1.001, "gain_db_cold_3v6": 0.01})
    rows = trim_yield.check_moves([sample], [rerun])
    assert rows[0]["f0_pct"] == pytest.approx(0.1, rel=1e-3)
    assert rows[0]["gain_db"] == pytest.approx(0.01)
    assert rows[0]["same_draw"]
    failed = trim_yield.check_moves([sample], [trim_yield.failed_record(1, "no operating point")])
    assert failed[0]["failed"]
