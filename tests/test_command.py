import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.command import BenchError, ngspice  # noqa: E402


def test_a_skipped_noise_analysis_fails_the_bench(tmp_path):
    deck = tmp_path / "noise_save_list.sp"
    shutil.copy(ROOT / "tests" / "cases" / "noise_save_list.sp", deck)
    with pytest.raises(BenchError, match="analysis not run"):
        ngspice(tmp_path, deck, "noise with a short save list")
