import os
import resource


def env(name, bench):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{bench} bench: {name} is not set; run it through signoff")
    return value


def cpu_minutes():
    """User and system time of this process and of every child it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total / 60


def print_cpu_minutes():
    print(f"cpu_minutes = {cpu_minutes():.3f}", flush=True)
