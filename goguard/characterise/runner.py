import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from goguard import kit

ERROR = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|is not a valid .* line, ignored|^undefined parameter|unable to open input file|"
                   r"could not find a valid modelname|^too (few|many) parameters for subcircuit|unknown subckt|"
                   r"can't find model|singular matrix", re.I | re.M)
MEASURE_FAILED = re.compile(r"^\s*error: measure\s+\S+|\bmeas(ure)?\s+\w+\s+\S+.*failed!", re.I)


class RunError(RuntimeError):
    pass


def spiceinit():
    source = kit.folder() / "libs.tech/ngspice/.spiceinit"
    if not source.is_file():
        raise RunError(f"{source}: no such file; set PDK_ROOT to the folder that holds {kit.NAME}")
    return source.read_text() + "\nset num_threads=1\n"


def environment(folder):
    return os.environ | {"PDK": kit.NAME, "PDK_ROOT": str(kit.root()), "OMP_NUM_THREADS": "1",
                         "SPICE_USERINIT_DIR": str(folder)}


def errors(text):
    """Lines of an ngspice log that void the run. A failed measure is left to the measure reader, which names it."""
    return [line.strip() for line in text.split("\n") if ERROR.search(line) and not MEASURE_FAILED.search(line)]


def run(deck, root, init):
    """The ngspice log of one deck, run in its own folder under root."""
    folder = Path(root, deck.folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(init)
    (folder / "deck.sp").write_text(deck.text)
    if shutil.which("ngspice") is None:
        raise RunError("ngspice is not on PATH")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment(folder), capture_output=True, text=True)
    log = deck.log(root)
    log.write_text(done.stdout + ("\n--- stderr\n" + done.stderr if done.stderr else ""))
    found = errors(done.stdout + "\n" + done.stderr)
    if done.returncode != 0 or found:
        reason = found[0] if found else f"exit code {done.returncode}"
        raise RunError(f"ngspice failed on {deck.netlist} ({deck.cell}, {deck.corner}): {reason}; see {log}")
    return done.stdout


def run_all(decks, root, workers, read=None):
    """read(deck, log) of each deck, in their order, or the log itself. At the first failure the runs not yet started are
    dropped, and the failure of the earliest deck is raised once the others have ended."""
    init = spiceinit()

    def job(deck):
        text = run(deck, root, init)
        return read(deck, text) if read else text

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {pool.submit(job, deck): at for at, deck in enumerate(decks)}
        failures = {}
        for future in as_completed(futures):
            if not future.cancelled() and future.exception() is not None:
                failures[futures[future]] = future.exception()
                for other in futures:
                    other.cancel()
    if failures:
        raise failures[min(failures)]
    return [future.result() for future in futures]
