import pytest

import flow

CHECKS = """setup_slack_slow_ns = {setup_slow}
hold_slack_slow_ns = {hold_slow}
setup_slack_fast_ns = {setup_fast}
hold_slack_fast_ns = {hold_fast}
Group                  Internal  Switching    Leakage      Total
Sequential             1.08e-04   1.00e-05   2.95e-06   1.21e-04  39.7%
Total                  2.09e-04   8.80e-05   7.82e-06   3.04e-04 100.0%
antenna_violations = 0
cells = 612
"""


def checks(setup_slow=11.96, hold_slow=0.835, setup_fast=14.56, hold_fast=0.094):
    return CHECKS.format(setup_slow=setup_slow, hold_slow=hold_slow, setup_fast=setup_fast, hold_fast=hold_fast)


def test_leakage_in_nanowatts_from_the_total_row():
    figures = flow.parse_checks(checks())
    assert figures["leakage_nw"] == pytest.approx(7820.0)
    assert figures["cells"] == 612


@pytest.mark.parametrize("slow, fast", [(0.835, 0.094), (0.094, 0.835), (-0.2, 0.3), (0.3, -0.2)])
def test_worst_slack_over_both_corners(slow, fast):
    figures = flow.parse_checks(checks(setup_slow=slow, setup_fast=fast, hold_slow=fast, hold_fast=slow))
    assert flow.worst_slacks(figures) == (min(slow, fast), min(slow, fast))


@pytest.mark.parametrize("cut", ["hold_slack_fast_ns", "Total ", "cells", "antenna_violations"])
def test_missing_report_line_fails(cut):
    text = "\n".join(line for line in checks().splitlines() if not line.startswith(cut))
    with pytest.raises(flow.FlowError):
        flow.parse_checks(text)


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_checks(checks().replace("hold_slack_fast_ns = 0.094", "hold_slack_fast_ns = INF"))


def drc_report(tmp_path, text):
    folder = tmp_path / "reports" / "sky130hd" / "tfc_ctrl" / "base"
    folder.mkdir(parents=True)
    (folder / "6_drc.lyrdb").write_text(text)
    return tmp_path


def test_klayout_items_are_counted(tmp_path):
    text = "<report-database>\n<items>\n<item>\n</item>\n<item>\n</item>\n</items>\n</report-database>\n"
    assert flow.klayout_violations(drc_report(tmp_path, text)) == 2


def test_klayout_report_missing_or_garbled_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.klayout_violations(tmp_path)
    with pytest.raises(flow.FlowError):
        flow.klayout_violations(drc_report(tmp_path, "Total elapsed: 9.3s\n"))
