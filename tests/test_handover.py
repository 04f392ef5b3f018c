"""Hand-over table of the loop runs"""

import json

import pytest

from geosyn import handover

POST = """reading loop.txt
lock_time_us = 2.2
code = 4
residual_pct = 1.5
vctrl_low_v = 0.78
vctrl_high_v = 0.94
gear_step_ps = -6.5
ripple_mv = 1.8
"""


def make_run(spec, bench, where, text):
    folder = spec / bench / where
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


def test_rows_take_each_run_and_its_corner_margins(tmp_path):
    make_run(tmp_path, "loop", "ss_cold_sample_2", POST)
    make_run(tmp_path, "loop_forced", "tt", POST.replace("code = 4", "code = 3"))
    (tmp_path / "model" / "ss_cold").mkdir(parents=True)
    (tmp_path / "model" / "ss_cold" / "model.json").write_text(
        json.dumps({"results": {"phase_margin_deg": 60.5, "fast_phase_margin_deg": 41.7}}))
    lines = handover.rows("geosyn", tmp_path)
    assert lines[0] == ("| geosyn | ss_cold, sample 2 | 4 | 1.50 | 0.78 to 0.94 | -6.5 | 2.20 | 1.80 "
                        "| 60.5 | 41.7 |")
    assert lines[1].startswith("| geosyn | tt, forced residual | 3 |")
    assert lines[1].endswith("| nan | nan |")


def test_missing_figure_fails(tmp_path):
    make_run(tmp_path, "loop", "tt", POST.replace("gear_step_ps = -6.5\n", ""))
    with pytest.raises(ValueError, match="gear_step_ps"):
        handover.rows("geosyn", tmp_path)
