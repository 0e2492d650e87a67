"""The kit's PCells are written by a klayout run of their own; two runs at once must not share TMPDIR."""

import importlib.util
import os
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load_core():
    spec = importlib.util.spec_from_file_location("klavo_core_layout", ROOT / "layout" / "klavo_core.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_each_klayout_run_has_its_own_tmpdir(tmp_path, monkeypatch):
    # The kit's PCell library writes <module>_pre.py to TMPDIR under a fixed name and deletes it,
    # so two layout builds at once (the fault builds) failed on a file the other had removed.
    core = load_core()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    seen = []

    def fake_run(command, env, **_):
        seen.append(env["TMPDIR"])
        assert Path(env["TMPDIR"]).is_dir()
        Path(env["KLAVO_PCELLS"]).write_text("")
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(core.subprocess, "run", fake_run)
    monkeypatch.setattr(core, "BUILD", tmp_path)
    core.make_pcells(tmp_path / "a.gds", pcells={}, taps=[])
    core.make_pcells(tmp_path / "b.gds", pcells={}, taps=[])
    shared = os.path.realpath(tempfile.gettempdir())
    assert len(seen) == 2 and seen[0] != seen[1]
    assert all(os.path.realpath(directory) != shared for directory in seen)
    assert not any(Path(directory).exists() for directory in seen)
