import os
import subprocess
import sys
import threading
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import runs  # noqa: E402


def test_background_child_takes_the_idle_policy():
    child = subprocess.run([sys.executable, "-c", "import os; print(os.sched_getscheduler(0))"],
                           capture_output=True, text=True, preexec_fn=runs.lowest_priority, check=True)
    assert int(child.stdout) == os.SCHED_IDLE
    assert os.sched_getscheduler(0) != os.SCHED_IDLE


def test_no_more_slots_held_than_cores(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "SLOTS", tmp_path / "slots")
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})
    holding, most, lock = [0], [0], threading.Lock()

    def hold():
        with runs.core_slot():
            with lock:
                holding[0] += 1
                most[0] = max(most[0], holding[0])
            time.sleep(0.3)
            with lock:
                holding[0] -= 1

    threads = [threading.Thread(target=hold) for _ in range(5)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(timeout=30)
    assert not any(thread.is_alive() for thread in threads)
    assert most[0] == 2
    assert holding[0] == 0
