# ============================================================================
# stamp.py    Commit and tool versions behind generated records
# ============================================================================
import re
import subprocess

_NGSPICE = re.compile(r"ngspice-(\S+)")
_SIGNOFF = re.compile(r"^signoff (\S+)$")
_PREFIX  = "stamp: "


class StampError(Exception):
    """The commit or a tool version can't be read."""


def _run(command):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise StampError(f"{' '.join(command)}: {error}") from None
    if result.returncode != 0:
        raise StampError(f"{' '.join(command)}: exit {result.returncode}")
    return result.stdout


def commit():
    head = _run(["git", "rev-parse", "--short=12", "HEAD"]).strip()
    if not re.fullmatch(r"[0-9a-f]{12}", head):
        raise StampError(f"git rev-parse: {head!r} is no commit")
    changed = _run(["git", "status", "--porcelain", "--untracked-files=no"]).strip()
    return f"{head} with uncommitted changes" if changed else head


def ngspice_version():
    match = _NGSPICE.search(_run(["ngspice", "-v"]))
    if not match:
        raise StampError("ngspice -v: no version")
    return match[1]


def signoff_version():
    match = _SIGNOFF.match(_run(["signoff", "--version"]).strip())
    if not match:
        raise StampError("signoff --version: no version")
    return match[1]


def stamp():
    """One line naming the commit and the ngspice and signoff versions."""
    return f"{_PREFIX}commit {commit()}, ngspice {ngspice_version()}, signoff {signoff_version()}"


def parse(line, where):
    """The commit and versions of a stamp line, refused unless whole."""
    match = re.fullmatch(r"stamp: commit (.+), ngspice (\S+), signoff (\S+)", line)
    if not match:
        raise StampError(f"{where}: {line!r} is not a stamp line")
    return {"commit": match[1], "ngspice": match[2], "signoff": match[3]}
