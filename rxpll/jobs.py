"""A thread pool whose queue runs urgent jobs first, for benches that share a count of simulators."""

import heapq
import itertools
import threading
from concurrent.futures import Executor, Future


class Pool(Executor):
    """At most workers jobs at once. Jobs submitted through ahead(level) start before those of
    lower levels (ordinary jobs are level 0), and jobs of one level start in the order they were
    submitted."""

    def __init__(self, workers):
        if int(workers) < 1:
            raise ValueError("a pool needs one worker or more")
        self._queue = []
        self._order = itertools.count()
        self._ready = threading.Condition()
        self._closed = False
        self._threads = [threading.Thread(target=self._work, daemon=True) for _ in range(int(workers))]
        for thread in self._threads:
            thread.start()

    def submit(self, fn, /, *args, **kwargs):
        return self._put(0, fn, args, kwargs)

    def ahead(self, level=1):
        """An executor that puts its jobs into this pool at level, ahead of lower levels."""
        return _Ahead(self, level)

    def _put(self, level, fn, args, kwargs):
        future = Future()
        with self._ready:
            if self._closed:
                raise RuntimeError("the pool has been shut down")
            heapq.heappush(self._queue, (-level, next(self._order), future, fn, args, kwargs))
            self._ready.notify()
        return future

    def _work(self):
        while True:
            with self._ready:
                while not self._queue and not self._closed:
                    self._ready.wait()
                if not self._queue:
                    return
                _, _, future, fn, args, kwargs = heapq.heappop(self._queue)
            if not future.set_running_or_notify_cancel():
                continue
            try:
                result = fn(*args, **kwargs)
            except BaseException as error:
                future.set_exception(error)
            else:
                future.set_result(result)

    def shutdown(self, wait=True, *, cancel_futures=False):
        with self._ready:
            self._closed = True
            if cancel_futures:
                for item in self._queue:
                    item[2].cancel()
            self._ready.notify_all()
        if wait:
            for thread in self._threads:
                thread.join()


class _Ahead(Executor):
    def __init__(self, pool, level):
        self._pool = pool
        self._level = level

    def submit(self, fn, /, *args, **kwargs):
        return self._pool._put(self._level, fn, args, kwargs)
