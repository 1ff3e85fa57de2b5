import os


def env(name, bench):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{bench} bench: {name} is not set; run it through signoff")
    return value
