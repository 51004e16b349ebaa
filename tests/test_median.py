import json

import pytest

from ciwave import median, plain

TT = "tt_025C_1v80"
SS = "ss_n40C_1v44"


def specification(root, corners=(TT, SS), limits="reference_extracted_pct = 10\n"):
    lines = ['kind = "models"', 'kit = "sky130hd"', ""]
    for corner in corners:
        lines += ["[[corner]]", f'name = "{corner}"', 'process = "tt"', "vdd = 1.8", "temp = 25", ""]
    lines += ["[library]", 'cells = ["sky130_fd_sc_hd__inv_2"]', "", "[limits]", limits]
    (root / "signoff").mkdir(exist_ok=True)
    (root / "signoff" / "hd.limits.toml").write_text("\n".join(lines))


def signoff_report(root, values, statuses=None, verdict="OPEN"):
    statuses = statuses or {corner: "pass" if value <= 10 else "fail" for corner, value in values.items()}
    data = {
        "name": "hd",
        "verdict": verdict,
        "figures": {median.figure_key(corner): value for corner, value in values.items()},
        "checks": {"reference": {"status": "pass", "items": [
            {"name": f"{corner}/extracted", "status": status, "text": "", "gate": True}
            for corner, status in statuses.items()], "figures": {}, "notes": []},
            "arcs": {"status": "pass", "items": [
                {"name": f"sky130_fd_sc_hd__inv_2/{corner}/delay/A-Y/{edge}", "status": status}
                for corner in values for edge, status in (("rise", "pass"), ("fall", "fail"))],
                "figures": {}, "notes": []}},
    }
    path = root / "build" / "signoff" / "hd" / "report.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("values", [{TT: 10.001, SS: 9.999}, {TT: 9.999, SS: 10.001}])
def test_each_corner_is_judged_on_its_own_median(tmp_path, values):
    specification(tmp_path)
    signoff_report(tmp_path, values)
    [found] = median.run(tmp_path, ["hd"])
    assert {m.corner: m.value for m in found.medians} == values
    assert {m.corner: m.verdict for m in found.medians} == {
        corner: median.DROPPED if value > 10 else median.WITHIN for corner, value in values.items()}


def test_median_at_the_limit_is_within(tmp_path):
    specification(tmp_path, corners=(TT,))
    signoff_report(tmp_path, {TT: 10.0})
    [found] = median.run(tmp_path, ["hd"])
    assert found.medians[0].verdict == median.WITHIN


def plain_sample(corner, error):
    """Delays and slews of the kit's netlist, each `error` percent off the kit."""
    points = [plain.Point("hd", corner, "sky130_fd_sc_hd__inv_2", "A", table, slew, load, 1e-10,
                          1e-10 * (1 + error / 100))
              for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
              for slew in (0, 3, 6) for load in (0, 3, 6)]
    return plain.Sample("hd", corner, "ramp", tuple(points))


def test_report_has_a_row_a_corner_and_the_signoff_verdict(tmp_path):
    specification(tmp_path)
    signoff_report(tmp_path, {TT: 8.3185505, SS: 10.001})
    samples = [plain_sample(TT, -7.5), plain_sample(SS, 14.0)]
    text = median.report(median.run(tmp_path, ["hd"]), samples, "ciwave median --library hd", "commit 0000000")
    assert "Made by `ciwave median --library hd` (ciwave/median.py and ciwave/plain.py) at commit 0000000" in text
    assert "| hd | tt_025C_1v80 | 8.3186 | 7.50 | 10 | within the limit | 1 of 2 |" in text
    assert "| hd | ss_n40C_1v44 | 10.0010 | 14.00 | 10 | over the limit: dropped from the Liberty | 1 of 2 |" in text
    assert "- hd: OPEN\n" in text
    assert "| hd | tt_025C_1v80 | 7.50 | -7.5 | -7.5 | -7.5 | -7.5 |" in text


def test_report_without_a_plain_sample_of_a_corner_fails(tmp_path):
    specification(tmp_path)
    signoff_report(tmp_path, {TT: 8.0, SS: 12.0})
    with pytest.raises(median.MedianError, match=f"no plain netlist sample for hd {SS}"):
        median.report(median.run(tmp_path, ["hd"]), [plain_sample(TT, 5.0)], "ciwave median", "commit 0000000")


def test_missing_report_fails(tmp_path):
    specification(tmp_path)
    with pytest.raises(median.MedianError, match=r"no signoff report at .*build/signoff/hd/report\.json"):
        median.run(tmp_path, ["hd"])


def test_missing_corner_figure_fails(tmp_path):
    specification(tmp_path)
    signoff_report(tmp_path, {TT: 8.3})
    with pytest.raises(median.MedianError,
                       match=f"no figure kit_median_error_{SS}_extracted_pct for corner {SS} of .*hd.limits.toml"):
        median.run(tmp_path, ["hd"])


def test_garbled_report_fails(tmp_path):
    specification(tmp_path)
    path = signoff_report(tmp_path, {TT: 8.3, SS: 9.1})
    path.write_text(path.read_text()[:40])
    with pytest.raises(median.MedianError, match=r"report\.json: not readable as JSON"):
        median.run(tmp_path, ["hd"])


@pytest.mark.parametrize("value", ["8.3", None, True, float("nan")])
def test_figure_that_is_not_a_number_fails(tmp_path, value):
    specification(tmp_path, corners=(TT,))
    signoff_report(tmp_path, {TT: value}, statuses={TT: "pass"})
    with pytest.raises(median.MedianError, match=f"figure kit_median_error_{TT}_extracted_pct is .*, not a number"):
        median.run(tmp_path, ["hd"])


def test_verdict_is_signoffs_item(tmp_path):
    specification(tmp_path, corners=(TT,))
    signoff_report(tmp_path, {TT: 10.001}, statuses={TT: "pass"})
    [found] = median.run(tmp_path, ["hd"])
    assert found.medians[0].verdict == median.WITHIN


@pytest.mark.parametrize("status", ["n/a", None])
def test_item_that_is_neither_pass_nor_fail_fails(tmp_path, status):
    specification(tmp_path, corners=(TT,))
    signoff_report(tmp_path, {TT: 5.0}, statuses={TT: status})
    with pytest.raises(median.MedianError, match=f"item {TT}/extracted has status"):
        median.run(tmp_path, ["hd"])


def test_specification_without_the_limit_fails(tmp_path):
    specification(tmp_path, limits="arc_error_pct = 5\n")
    signoff_report(tmp_path, {TT: 8.3, SS: 9.1})
    with pytest.raises(median.MedianError, match="no \\[limits\\] reference_extracted_pct"):
        median.run(tmp_path, ["hd"])


def test_report_without_an_arcs_check_fails(tmp_path):
    specification(tmp_path, corners=(TT,))
    path = signoff_report(tmp_path, {TT: 5.0})
    data = json.loads(path.read_text())
    del data["checks"]["arcs"]
    path.write_text(json.dumps(data))
    with pytest.raises(median.MedianError, match='no "arcs" object'):
        median.run(tmp_path, ["hd"])
