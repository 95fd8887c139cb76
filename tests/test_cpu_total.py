import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import cpu_total  # noqa: E402

BUSY = "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass\n"


def test_counts_a_child_and_its_grandchild():
    nested = f"import subprocess, sys; subprocess.call([sys.executable, '-c', {BUSY!r}])\n" + BUSY
    status, cpu_s = cpu_total.run([sys.executable, "-c", nested])
    assert status == 0
    assert 0.55 < cpu_s < 3.0


def test_passes_the_exit_status_on():
    status, _ = cpu_total.run([sys.executable, "-c", "raise SystemExit(3)"])
    assert status == 3
