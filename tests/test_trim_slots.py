import importlib.util
import threading
import time
from pathlib import Path

BENCH = Path(__file__).resolve().parent.parent / "benches" / "trim.py"
spec = importlib.util.spec_from_file_location("trim_bench", BENCH)
trim_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_bench)


def use(tmp_path, monkeypatch, slots):
    monkeypatch.setenv("TRIM_SLOT_DIR", str(tmp_path))
    monkeypatch.setenv("TRIM_SLOTS", str(slots))


def test_slots_go_in_the_order_asked_for(tmp_path, monkeypatch):
    use(tmp_path, monkeypatch, 1)
    order = []

    def run(name):
        with trim_bench.Slot():
            order.append(name)
            time.sleep(0.1)

    held = trim_bench.Slot().__enter__()
    threads = []
    for name in ("first", "second", "third"):
        thread = threading.Thread(target=run, args=(name,))
        thread.start()
        threads.append(thread)
        time.sleep(0.3)
    held.__exit__(None, None, None)
    for thread in threads:
        thread.join(20)
    assert order == ["first", "second", "third"]


def test_no_more_runs_than_slots(tmp_path, monkeypatch):
    use(tmp_path, monkeypatch, 2)
    inside, most = [0], [0]
    lock = threading.Lock()

    def run():
        with trim_bench.Slot():
            with lock:
                inside[0] += 1
                most[0] = max(most[0], inside[0])
            time.sleep(0.3)
            with lock:
                inside[0] -= 1

    threads = [threading.Thread(target=run) for _ in range(5)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(30)
    assert most[0] == 2


def test_a_ticket_left_by_a_dead_process_is_passed_over(tmp_path, monkeypatch):
    use(tmp_path, monkeypatch, 1)
    (tmp_path / "waiting").mkdir()
    (tmp_path / "waiting" / f"{1:012d}").write_text("")
    (tmp_path / "tickets").write_text("5")
    done = []
    thread = threading.Thread(target=lambda: done.append(trim_bench.Slot().__enter__()))
    thread.start()
    thread.join(10)
    assert done and done[0].handle is not None
    assert not (tmp_path / "waiting" / f"{1:012d}").exists()
