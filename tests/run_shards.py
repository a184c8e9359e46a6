"""make test: every test file in one of four shards of about equal measured time, a pytest process each, side by
side. Exits 0 only if every shard passes; a failure, a crash, no tests or a shard past its time limit fails."""
import os
import signal
import subprocess
import sys
import tempfile
import time
from pathlib import Path

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
SHARDS = 4
TIME_LIMIT = 900        # s a shard: about 25 s alone, 2-3 times that on a loaded machine
# s a file from `pytest --durations=0` (tree of 65bd4e2); a file not listed counts DEFAULT_SECONDS
SECONDS = {
    "test_characterise.py": 23.0,   # the short link's 0.25 ps reference transient, 18 s in one ngspice run
    "test_lane_split.py": 9.6, "test_trim.py": 9.4, "test_aggressor.py": 9.2, "test_rtl.py": 5.8,
    "test_stateye.py": 3.9, "test_cdr.py": 3.8, "test_sense_bench.py": 1.8, "test_wiring.py": 1.7,
    "test_output_stage_benches.py": 1.6, "test_ibis_model.py": 1.6, "test_model_corner.py": 1.3,
    "test_channel.py": 1.1, "test_ibis_flow.py": 0.9, "test_term_bench.py": 0.7, "test_ibis_checks.py": 0.6,
    "test_slice_modes.py": 14.5,    # the minimal deck's operating point and 300 ps of the whole slice
}
DEFAULT_SECONDS = 0.2


def name(path):
    return path.relative_to(TESTS).as_posix()


def test_files():
    """Every file `pytest tests` collects (its default patterns, no pytest configuration in the project)."""
    return sorted({p for pattern in ("test_*.py", "*_test.py") for p in TESTS.rglob(pattern)})


def shards(files):
    """Longest first onto the lightest shard; each file lands in exactly one shard."""
    loads = [[0.0, []] for _ in range(SHARDS)]
    for path in sorted(files, key=lambda p: (-SECONDS.get(name(p), DEFAULT_SECONDS), name(p))):
        lightest = min(loads, key=lambda load: load[0])
        lightest[0] += SECONDS.get(name(path), DEFAULT_SECONDS)
        lightest[1].append(path)
    split = [paths for _, paths in loads if paths]
    placed = [p for paths in split for p in paths]
    if sorted(placed) != sorted(files) or len(set(placed)) != len(placed):
        raise RuntimeError("the shards don't hold every test file exactly once")
    return split


def main():
    files = test_files()
    if not files:
        print("run_shards: no test files under tests/", file=sys.stderr)
        return 1
    signal.signal(signal.SIGTERM, lambda *_: sys.exit(1))    # a CI time-out: still kill the shards
    start = time.monotonic()
    runs = []
    try:
        for paths in shards(files):
            log = tempfile.TemporaryFile(mode="w+")     # a file, not a pipe: a long failure report can't block
            # -p no:cacheprovider: four sessions would overwrite each other's .pytest_cache/lastfailed
            cmd = [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                   *(str(p.relative_to(ROOT)) for p in paths)]
            # own session: a time-out kills the shard's ngspice and yosys children too
            proc = subprocess.Popen(cmd, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, start_new_session=True)
            runs.append((proc, log, paths))
        failed = 0
        for n, (proc, log, paths) in enumerate(runs, 1):
            try:
                code = proc.wait(timeout=max(1.0, TIME_LIMIT - (time.monotonic() - start)))
                verdict = "passed" if code == 0 else f"FAILED (exit {code})"
            except subprocess.TimeoutExpired:
                os.killpg(proc.pid, signal.SIGKILL)
                proc.wait()
                code, verdict = None, f"FAILED (past {TIME_LIMIT} s, killed)"
            failed += code != 0
            log.seek(0)
            names = " ".join(map(name, paths))
            print(f"---- shard {n} of {len(runs)}: {verdict} at {time.monotonic() - start:.1f} s: {names}")
            print(log.read().rstrip(), flush=True)
    finally:
        for proc, _, _ in runs:     # interrupted: leave no shard running
            if proc.poll() is None:
                os.killpg(proc.pid, signal.SIGKILL)
    print(f"---- {len(runs) - failed} of {len(runs)} shards passed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
