import os

import pytest

import datasheet

DRAWN = ["tap_array"]


def spec(name, figure, **limit):
    return {"name": name, "figure": figure, "unit": "mW", "about": f"{name} of the bench, all supplies", **limit}


def cells(table, name):
    line = next(line for line in table.splitlines() if line.startswith(f"| {name} of the bench"))
    return [cell.strip() for cell in line.strip("|").split("|")]


THREE = spec("spread", "wakeup.spread_mw", max=1.6)
TYPICAL = spec("power", "wakeup.power_mw", max=1.6)
SAMPLED = spec("bandwidth", "ota_loop.ugb_mhz", min=30)
LOGIC = spec("slack", "sequencer_flow.setup_slack_ns", min=0)
VALUES = {
    "spread": [("typical", 0.3375, "mW"), ("slow_cold", 0.2160, "mW"), ("fast_hot", 0.4820, "mW")],
    "power": [("typical", 0.3375, "mW")],
    "bandwidth": [("slow_cold", value, "MHz") for value in (36.53, 42.26, 39.0)],
    "slack": [("typical", 88.66, "ns")],
}


def test_three_corners_give_minimum_and_maximum():
    row = cells(datasheet.spec_table([THREE], VALUES, DRAWN), "spread")
    assert row[2:5] == ["0.216", "0.3375", "0.482"]


def test_one_typical_figure_is_never_a_minimum_or_maximum():
    row = cells(datasheet.spec_table([TYPICAL], VALUES, DRAWN), "power")
    assert row[2:5] == ["typical only", "0.3375", "typical only"]


def test_samples_at_one_corner_name_it():
    row = cells(datasheet.spec_table([SAMPLED], VALUES, DRAWN), "bandwidth")
    assert row[2:5] == ["36.53 at slow_cold", "not run", "42.26 at slow_cold"]


def test_a_run_without_corners_is_one_run():
    row = cells(datasheet.spec_table([LOGIC], VALUES, DRAWN, cornerless={"sequencer_flow"}), "slack")
    assert row[2:5] == ["one run", "88.66", "one run"]


def test_sentences_name_the_rows_judged_alone():
    said = " ".join(datasheet.alone([THREE, TYPICAL, SAMPLED, LOGIC], VALUES, {"sequencer_flow"}))
    assert "The row of power of the bench is judged at typical alone" in said
    assert "bandwidth of the bench, worst of 3 mismatch samples, is judged at slow_cold alone" in said
    assert "spread" not in said


def write_log(run, corner, text):
    folder = run / "spec" / "wakeup" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_other_corners_follow_the_typical_row(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "UNJUDGED_CORNERS", {"power": ("slow_cold", "fast_hot")})
    write_log(tmp_path, "slow_cold", "power_mw = 0.216\n")
    write_log(tmp_path, "fast_hot", "power_mw = 0.482\n")
    others = datasheet.unjudged(tmp_path, [TYPICAL, THREE])
    assert others == {"power": {"slow_cold": 0.216, "fast_hot": 0.482}}
    lines = datasheet.spec_table([TYPICAL], VALUES, DRAWN, others=others).splitlines()
    assert cells("\n".join(lines), "power")[2:5] == ["typical only", "0.3375", "typical only"]
    assert "0.216 mW at slow_cold and 0.482 mW at fast_hot, no limit" in lines[3]
    assert [cell.strip() for cell in lines[3].strip("|").split("|")][1:6] == ["none", "", "", "", ""]


def test_missing_corner_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "UNJUDGED_CORNERS", {"power": ("slow_cold", "fast_hot")})
    write_log(tmp_path, "slow_cold", "power_mw = 0.216\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.unjudged(tmp_path, [TYPICAL])


def test_run_minutes_ignore_linked_build_products(tmp_path):
    folder = tmp_path / "run" / "spec" / "typical" / "typical"
    folder.mkdir(parents=True)
    product = tmp_path / "sequencer_cosim.vvp"
    product.write_text("")
    os.utime(product, (0, 0))
    for name, seconds in (("run.sp", 1000), ("post.log", 1600)):
        (folder / name).write_text("")
        os.utime(folder / name, (seconds, seconds))
    (folder / "cosim1").symlink_to(product)
    assert datasheet.run_minutes(tmp_path / "run") == {"typical": (1, 10.0, 10.0)}
