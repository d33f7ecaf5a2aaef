import sys
import threading
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import typical  # noqa: E402

# A stand-in for signoff: prints a figure line for its bench and fails the bench named "broken"
STAND_IN = """import sys
bench = sys.argv[sys.argv.index("sim") + 2]
print(f"{bench} tt: figure=1")
print("stand-in note", file=sys.stderr)
sys.exit(3 if bench == "broken" else 0)
"""


class Transcript:
    """What run_all prints, readable from the stand-in runs' threads while it runs."""

    def __init__(self):
        self.text = ""
        self.changed = threading.Condition()

    def write(self, text):
        with self.changed:
            self.text += text
            self.changed.notify_all()

    def flush(self):
        pass

    def wait_for(self, line):
        with self.changed:
            return self.changed.wait_for(lambda: line in self.text.splitlines(), timeout=60)


def test_blocks_print_in_the_order_the_runs_end():
    # With two at a time, a and b start. b ends first, c takes its place and ends, then a, then d.
    transcript = Transcript()
    after = {"b": None, "c": "b", "a": "c", "d": "a"}
    started = []

    def run(argv):
        bench = argv[0]
        started.append(bench)
        if after[bench]:
            assert transcript.wait_for(f"{after[bench]} tt: figure=1"), transcript.text
        return 0, f"{bench} tt: figure=1\n"

    planned = [(bench, [bench]) for bench in "abcd"]
    assert typical.run_all(planned, 2, run, transcript) == []
    lines = transcript.text.splitlines()
    assert started[:2] == ["a", "b"]
    assert lines == [
        "typical: 4 benches at tt, 2 at a time",
        "b tt: figure=1", "typical: b ended, 1 of 4 benches done, 3 left",
        "c tt: figure=1", "typical: c ended, 2 of 4 benches done, 2 left",
        "a tt: figure=1", "typical: a ended, 3 of 4 benches done, 1 left",
        "d tt: figure=1", "typical: d ended, 4 of 4 benches done, 0 left",
        "typical: all 4 benches ended, none failed",
    ]


def test_no_more_than_jobs_run_at_once():
    running, most = [], []
    lock = threading.Lock()
    release = threading.Barrier(3)

    def run(argv):
        with lock:
            running.append(argv[0])
            most.append(len(running))
        # the first three wait for each other, so three are running together at least once
        if argv[0] in "abc":
            release.wait(timeout=60)
        with lock:
            running.remove(argv[0])
        return 0, ""

    assert typical.run_all([(bench, [bench]) for bench in "abcdefg"], 3, run, Transcript()) == []
    assert max(most) == 3


def test_a_failed_bench_fails_the_whole_run(tmp_path, capsys, monkeypatch):
    stand_in = tmp_path / "stand_in.py"
    stand_in.write_text(STAND_IN)
    monkeypatch.setattr(typical, "leaf_benches", lambda: ["startup", "broken", "bias_loop"])
    status = typical.main(["--jobs", "1", "--out", str(tmp_path / "runs"), "--signoff", f"{sys.executable} {stand_in}"])
    printed = capsys.readouterr().out.splitlines()
    assert status == 1
    # one at a time, so the blocks come in the order the runs start, the macro's conversion first
    assert printed == [
        "typical: 4 benches at tt, 1 at a time",
        "conversion tt: figure=1", "stand-in note", "typical: ophmix_core_conversion ended, 1 of 4 benches done, 3 left",
        "startup tt: figure=1", "stand-in note", "typical: startup ended, 2 of 4 benches done, 2 left",
        "broken tt: figure=1", "stand-in note",
        "typical: broken failed (exit status 3), 3 of 4 benches done, 1 left",
        "bias_loop tt: figure=1", "stand-in note", "typical: bias_loop ended, 4 of 4 benches done, 0 left",
        "typical: 1 of 4 benches failed: broken",
    ]


def test_each_bench_runs_alone_at_tt_in_its_own_folder():
    planned = dict(typical.runs("signoff", "build/typical"))
    assert list(planned)[1:] == typical.leaf_benches()
    assert {"model", "wakeup", "cancellation", "if_offset", "logic", "flow"} <= set(planned)
    assert list(planned)[0] == "ophmix_core_conversion"
    assert planned["ophmix_core_conversion"] == [
        "signoff", "sim", "signoff/ophmix_core.toml", "conversion", "--corner", "tt",
        "-j", "1", "--out", "build/typical/ophmix_core_conversion"]
    assert planned["startup"] == [
        "signoff", "sim", "signoff/ophmix.toml", "startup", "--corner", "tt", "--samples", "0",
        "-j", "1", "--out", "build/typical/startup"]


def test_a_command_that_cannot_start_fails(tmp_path):
    status, text = typical.run_signoff([str(tmp_path / "no_such_program")])
    assert status != 0 and "no_such_program" in text


def test_unknown_bench_is_refused(capsys):
    with pytest.raises(SystemExit) as stop:
        typical.main(["nonexistent"])
    assert stop.value.code == 2
    assert "no bench nonexistent" in capsys.readouterr().err
