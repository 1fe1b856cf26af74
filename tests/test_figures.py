import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

from figures import check_verdicts  # noqa: E402


def reports(tmp_path, verdicts):
    for name, verdict in verdicts.items():
        (tmp_path / name).mkdir()
        (tmp_path / name / "report.json").write_text(json.dumps({"name": name, "verdict": verdict}))
    return tmp_path


@pytest.mark.parametrize("verdicts", [{"venquad": "OPEN", "section_hiq": "PASS"},
                                      {"venquad": "PASS", "section_hiq": "OPEN"}])
def test_datasheet_reads_signed_and_open_runs(tmp_path, verdicts):
    check_verdicts(reports(tmp_path, verdicts))


@pytest.mark.parametrize("verdict", ["FAIL", "PARTIAL"])
@pytest.mark.parametrize("failing", ["venquad", "section_hiq"])
def test_datasheet_stops_on_a_failed_run(tmp_path, verdict, failing):
    verdicts = {"venquad": "PASS", "section_hiq": "PASS", failing: verdict}
    with pytest.raises(SystemExit, match=f"{failing} ended in SIGNOFF {verdict}"):
        check_verdicts(reports(tmp_path, verdicts))


def test_datasheet_stops_on_a_missing_or_garbled_report(tmp_path):
    reports(tmp_path, {"venquad": "PASS"})
    with pytest.raises(SystemExit, match="missing"):
        check_verdicts(tmp_path)
    (tmp_path / "section_hiq").mkdir()
    (tmp_path / "section_hiq" / "report.json").write_text('{"verdict": ')
    with pytest.raises(SystemExit, match="no verdict"):
        check_verdicts(tmp_path)
