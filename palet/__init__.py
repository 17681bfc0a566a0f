"""PALET: a cell library and tiled capture macro for IHP SG13G2."""
import os


def ncores() -> int:
    """CPUs this process may run on (what `nproc` prints: it honours taskset and
    cgroup CPU sets, unlike os.cpu_count())."""
    try:
        return len(os.sched_getaffinity(0)) or 1
    except (AttributeError, OSError):
        return os.cpu_count() or 1


def run_seed() -> str:
    """The seed of the tests' random choices (which arc or report row to re-simulate):
    $PALET_SEED when set, else the commit being tested, so every landing draws
    other arcs and any run can be repeated (PALET_SEED=<commit> make test)."""
    import subprocess
    seed = os.environ.get("PALET_SEED")
    if seed:
        return seed
    try:
        root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
        return subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True, timeout=30).stdout.strip()
    except (OSError, subprocess.SubprocessError):
        return "no-commit"
