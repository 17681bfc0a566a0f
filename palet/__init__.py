"""PALET: a cell library and tiled capture macro for IHP SG13G2."""
import os


def ncores() -> int:
    """CPUs this process may run on (what `nproc` prints: it honours taskset and
    cgroup CPU sets, unlike os.cpu_count())."""
    try:
        return len(os.sched_getaffinity(0)) or 1
    except (AttributeError, OSError):
        return os.cpu_count() or 1
