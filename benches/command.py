"""What the command benches share: the run folder, ngspice and their errors."""

import os
import pathlib
import subprocess
import sys

OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]


FAILURE_SIGNS = ("error", "analysis not run", "no such vector")


class BenchError(RuntimeError):
    pass


def setting(names):
    """The signoff settings of a command bench, and its run folder with a .spiceinit."""
    environment = dict(os.environ)
    for key in names:
        if not environment.get(key):
            raise BenchError(f"{key} is not set: run this bench through signoff")
    folder = pathlib.Path(environment["SIGNOFF_DIR"])
    pdk = pathlib.Path(environment.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {pdk / name}.osdi\n" for name in OSDI))
    return environment, folder


def ngspice(folder, deck, title, transient_op=True):
    """Run one deck in batch mode; any error, or with transient_op False a fallback op, fails."""
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{deck.stem}.log").write_text(run.stdout + run.stderr)
    # ngspice prints a skipped analysis or a missing vector on stderr, with no "error" in it
    text = (run.stdout + run.stderr).lower().replace("errors: 0", "")
    if run.returncode != 0 or any(sign in text for sign in FAILURE_SIGNS):
        failures = [line for line in (run.stdout + run.stderr).splitlines()
                    if any(sign in line.lower() for sign in FAILURE_SIGNS)]
        raise BenchError(f"ngspice failed in {title}: " + "; ".join(failures[:5]))
    if not transient_op and "transient op started" in run.stdout.lower():
        raise BenchError(f"an operating point in {title} fell back to a transient one")


def report(main, errors):
    """Run main; a bench or measurement error exits 1 with its message."""
    try:
        main()
    except (BenchError,) + tuple(errors) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
