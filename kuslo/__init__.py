"""Kuslo bench and model code."""

import resource


def children_cpu_seconds():
    """CPU seconds of every finished child process, simulators and tools alike."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
