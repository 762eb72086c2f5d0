"""Kuslo bench and model code."""

import os
import resource


def children_cpu_seconds():
    """CPU seconds of every finished child process, simulators and tools alike."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def workers():
    """ngspice runs that one bench keeps going at once.

    signoff runs one bench a core, so a bench that started more than one
    would put more ngspice processes than cores on the machine. KUSLO_WORKERS
    raises it for a bench run alone.
    """
    text = os.environ.get("KUSLO_WORKERS", "1")
    try:
        count = int(text)
    except ValueError:
        raise ValueError(f"KUSLO_WORKERS must be a whole number, not {text!r}") from None
    if count < 1:
        raise ValueError(f"KUSLO_WORKERS must be 1 or more, not {count}")
    return count
