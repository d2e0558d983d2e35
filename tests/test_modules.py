"""gartick.modules.load: a file loaded by path, and a missing one that must fail."""
import pytest

from gartick.modules import load


def test_load_known_answer(tmp_path):
    f = tmp_path / "m.py"
    f.write_text("ANSWER = 6 * 7\n")
    assert load(str(f), "gartick_test_module_m").ANSWER == 42


def test_load_missing_fails(tmp_path):
    with pytest.raises(ImportError):
        load(str(tmp_path / "none.py"), "gartick_test_module_none")
