import os
import re
import subprocess
import time
from pathlib import Path

KIT = "ihp-sg13g2"
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# ngspice reports some broken lines only as warnings and then simulates without them
NGSPICE_FAULTS = re.compile(
    r"^\s*(error|fatal)|aborted|not a valid|can't find model|^\s*doanalyses",
    re.IGNORECASE | re.MULTILINE)


class SpiceError(Exception):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise SpiceError(f"cannot read the {what} {path}: {error.strerror}")


def deck_part(text, folder):
    """Input text for a deck in another folder: relative .lib and .include paths are made
    absolute, and a closing .end is dropped so the rest of the deck still counts."""
    def fix(match):
        keyword, quote, quoted, bare, rest = match.groups()
        path, quote = (quoted, quote) if quote else (bare, "")
        section_only = keyword.strip().lower() == ".lib" and not rest.strip()
        if section_only or path.startswith(("/", "~", "$")):
            return match.group(0)
        return f"{keyword}{quote}{(folder / path).resolve()}{quote}{rest}"

    text = re.sub(r"(?im)^(\s*\.(?:lib|include|inc)\s+)(?:(['\"])(.+?)\2|(\S+))(.*)$",
                  fix, text)
    return "\n".join(line for line in text.splitlines()
                     if line.strip().lower() != ".end") + "\n"


def write_spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ngbehavior=hsa"]
    lines += [f"osdi '{osdi / name}'" for name in OSDI_FILES if (osdi / name).is_file()]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def start_ngspice(folder, deck, log):
    """ngspice in the background, its output going to the log file."""
    try:
        with open(Path(folder) / log, "w") as handle:
            return subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdin=subprocess.DEVNULL,
                                    stdout=handle, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH")
    except OSError as error:
        raise SpiceError(f"cannot start ngspice: {error}")


def finish_ngspice(process, folder, deck, log, deadline):
    try:
        process.wait(timeout=max(deadline - time.monotonic(), 0.0))
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise SpiceError(f"ngspice timed out on {deck}")
    output = (Path(folder) / log).read_text(errors="replace")
    fault = NGSPICE_FAULTS.search(output)
    if process.returncode != 0 or fault:
        if fault:
            start = output.rfind("\n", 0, fault.start()) + 1
            end = output.find("\n", fault.end())
            reason = output[start:end if end >= 0 else None].strip()
        else:
            reason = f"exit code {process.returncode}"
        raise SpiceError(f"ngspice failed on {deck} ({reason}), see {Path(folder) / log}")


def run_ngspice(folder, deck, log, deadline):
    if deadline <= time.monotonic():
        raise SpiceError(f"no time left for {deck}")
    finish_ngspice(start_ngspice(folder, deck, log), folder, deck, log, deadline)
