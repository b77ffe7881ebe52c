# ngspice runs of the characterisation decks
from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ulox.char.deck import Deck

SPICEINIT = "set num_threads=1\n"

# Lines of ngspice's output that void a run
_FAILURE = re.compile(r"error|timestep too small|aborted|singular matrix|could not find|no such vector",
                      re.I)


class RunError(RuntimeError):
    pass


@dataclass
class RunResult:
    deck: Deck
    folder: Path
    log: Path
    cpu_seconds: float


def _job_of_line(log_lines: list[str], index: int) -> int | None:
    for line in reversed(log_lines[:index]):
        if line.startswith("@@job "):
            return int(line.split()[1])
    return None


def check_log(deck: Deck, deck_path: Path, log_text: str) -> None:
    """Fails on any ngspice error, naming the deck and the line of the job it came in."""
    check_markers([job.line for job in deck.jobs], deck_path, log_text)


def check_markers(job_lines: list[int], deck_path: Path, log_text: str) -> None:
    """The same for any deck that echoes `@@job N` before job N (at deck line job_lines[N]) and `@@end` last."""
    lines = log_text.splitlines()

    # Refuse a marker of a job that the deck does not have
    for line in lines:
        fields = line.split()
        if fields[:1] == ["@@job"]:
            if len(fields) != 2 or not fields[1].isdigit() or int(fields[1]) >= len(job_lines):
                raise RunError(f"{deck_path}: ngspice printed {line.strip()!r}, and the deck has "
                               f"jobs 0 to {len(job_lines) - 1}")
    for index, line in enumerate(lines):
        if _FAILURE.search(line):
            job = _job_of_line(lines, index)
            where = f"line {job_lines[job]} (job {job})" if job is not None else "before the first job"
            raise RunError(f"{deck_path}:{where}: ngspice: {line.strip()}")
    if "@@end" not in lines:
        job = _job_of_line(lines, len(lines))
        where = f"line {job_lines[job]} (job {job})" if job is not None else "before the first job"
        raise RunError(f"{deck_path}: ngspice stopped at {where}")


def run_spice(folder: Path, name: str, text: str) -> tuple[Path, str, float]:
    """Runs a deck in an existing folder with one ngspice thread; returns its path, log and CPU seconds."""
    for tool in ("ngspice", "stdbuf"):
        if shutil.which(tool) is None:
            raise RunError(f"{tool} not found on PATH")
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(text)
    log = folder / f"{name}.log"

    # Run line-buffered, so that errors on stderr fall among the job markers on stdout
    with open(log, "w") as handle:
        process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-b", deck_path.name],
                                   cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    if process.returncode != 0:
        raise RunError(f"{deck_path}: ngspice exited with {process.returncode}")
    return deck_path, log.read_text(errors="replace"), cpu


def run_deck(deck: Deck, folder: Path) -> RunResult:
    """Runs the deck in a fresh folder of its own; fails on any error."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck_path, text, cpu = run_spice(folder, deck.name, deck.text)
    check_log(deck, deck_path, text)
    return RunResult(deck, folder, folder / f"{deck.name}.log", cpu)
