import threading

import pytest

from rxpll import jobs


def blocked_pool():
    pool = jobs.Pool(1)
    release = threading.Event()
    started = threading.Event()

    def hold():
        started.set()
        release.wait(10)
        return "hold"

    first = pool.submit(hold)
    assert started.wait(10)
    return pool, release, first


def test_jobs_ahead_start_first_and_the_rest_in_order():
    pool, release, first = blocked_pool()
    order = []
    ordinary = [pool.submit(order.append, name) for name in ("a", "b")]
    urgent = pool.ahead().submit(order.append, "c")
    release.set()
    for job in ordinary + [urgent]:
        job.result(10)
    pool.shutdown()
    assert first.result() == "hold"
    assert order == ["c", "a", "b"]


def test_map_keeps_order_and_errors_reach_the_caller():
    with jobs.Pool(3) as pool:
        assert list(pool.map(lambda value: value * 2, [3, 1, 2])) == [6, 2, 4]
        assert list(pool.ahead().map(lambda value: -value, [1, 2])) == [-1, -2]
        failed = pool.submit(int, "garbled")
        with pytest.raises(ValueError):
            failed.result(10)


def test_shutdown_can_cancel_waiting_jobs():
    pool, release, _ = blocked_pool()
    waiting = pool.submit(print, "never")
    pool.shutdown(wait=False, cancel_futures=True)
    release.set()
    pool.shutdown()
    assert waiting.cancelled()
    with pytest.raises(RuntimeError):
        pool.submit(print, "late")


def test_a_pool_needs_a_worker():
    with pytest.raises(ValueError):
        jobs.Pool(0)


def test_higher_levels_start_first():
    pool, release, _ = blocked_pool()
    order = []
    jobs_in = [pool.submit(order.append, "ordinary"), pool.ahead(1).submit(order.append, "edge"),
               pool.ahead(2).submit(order.append, "ring"), pool.ahead(1).submit(order.append, "edge again")]
    release.set()
    for job in jobs_in:
        job.result(10)
    pool.shutdown()
    assert order == ["ring", "edge", "edge again", "ordinary"]
