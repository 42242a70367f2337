import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

FAILURE = re.compile(r"(^|\s)(error|fatal|aborted|doAnalyses|timestep too small)", re.IGNORECASE)
ANALYSIS_TIME = re.compile(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def process_cpu():
    """CPU seconds of this process and every child it has waited for."""
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + children_cpu()


def run(folder, text, name="run"):
    """One deck in batch mode in its own folder with the kit's .spiceinit.

    Returns the log, ngspice's exit code and the CPU seconds of the process. The log is
    also written beside the deck.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    before = children_cpu()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=dict(os.environ, PDK="ihp-sg13g2"),
                            capture_output=True, text=True)
    spent = children_cpu() - before
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    return log, result.returncode, spent


def failures(log, allowed=()):
    """Lines of the log that report a failure; warnings and the allowed phrases aside."""
    return [line for line in log.splitlines()
            if FAILURE.search(line) and "warning" not in line.lower()
            and not any(phrase in line for phrase in allowed)]


def check(log, code, folder, error, allowed=()):
    """Raise error when ngspice exited non-zero or its log reports a failure."""
    found = failures(log, allowed)
    if code != 0 or found:
        raise error(f"ngspice failed in {folder} (exit {code}): " + "; ".join(found[:5]))


def analysis_seconds(log):
    """Sum of ngspice's own analysis times in a log, for runs that share a process's rusage."""
    return sum(float(value) for value in ANALYSIS_TIME.findall(log))
