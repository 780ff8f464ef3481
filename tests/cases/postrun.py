# ----------------------------------------------------------------------------
# postrun.py    a bench post script run in a test
# ----------------------------------------------------------------------------

import importlib.util
import re
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[2] / "benches"

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def load_post(bench):
    """The post script of benches/BENCH as a module."""
    spec = importlib.util.spec_from_file_location(f"{bench}_post", BENCHES / bench / "post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def figures(text):
    return {match.group(1): float(match.group(2)) for match in FIGURE.finditer(text)}


def run_post(post, monkeypatch, capsys, folder, *arguments):
    """Exit code, output and errors of post.main in the run folder, outside the sign-off."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.delenv("SIGNOFF_VCC", raising=False)
    code = post.main(list(arguments))
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def fails(result, pattern):
    code, out, errors = result
    assert code == 2, out + errors
    assert out == ""
    assert errors.startswith("post: ") and re.search(pattern, errors), errors
