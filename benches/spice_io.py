import math
import re
import subprocess

PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def run_batch(deck, error_words):
    """ngspice -b on a deck in its own folder; the log's text, or BenchError on a bad exit or an error line."""
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise BenchError(f"ngspice exited with {status}, see {log}")
    errors = [line.strip() for line in text.splitlines() if error_words.match(line)]
    if errors:
        raise BenchError(f"ngspice reported: {errors[0]} ({log})")
    return text


def read_prints(text, names):
    """Values printed as `name = number`, each exactly once and finite."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match or match[1].lower() not in names:
            continue
        key = match[1].lower()
        if key in found:
            raise BenchError(f"{key} is printed twice")
        try:
            found[key] = float(match[2])
        except ValueError:
            raise BenchError(f"{key} = {match[2]} is not a number") from None
        if not math.isfinite(found[key]):
            raise BenchError(f"{key} = {match[2]} is not finite")
    missing = sorted(set(names) - set(found))
    if missing:
        raise BenchError(f"the output holds no {', '.join(missing[:5])}")
    return found
