import os
import re
import subprocess


# CACE calls this once for each run with the run's conditions. The guards and
# figures are those of benches/vref_figures.tcl, which sign-off runs after the
# same deck, so they are run on the deck's own log here.
def postprocess(results, conditions):
    for key in ("root", "simpath", "filename", "corner", "temperature", "vdd"):
        if not conditions.get(key):
            raise RuntimeError(f"the template gives no {key}")

    bench = conditions["filename"]
    log = os.path.join(conditions["simpath"], "ngspice_stdout.out")
    environment = dict(
        os.environ,
        SIGNOFF_PROCESS=str(conditions["corner"]),
        SIGNOFF_TEMP=str(conditions["temperature"]),
        SIGNOFF_VDD=str(conditions["vdd"]),
    )
    script = os.path.join(conditions["root"], "benches", "vref_figures.tcl")

    completed = subprocess.run(
        ["tclsh", script, bench, "--log", log],
        capture_output=True,
        text=True,
        env=environment,
    )
    if completed.returncode != 0:
        raise RuntimeError(f"{bench} at {conditions['corner']}: {completed.stdout.strip()} {completed.stderr.strip()}")

    figures = {}
    for line in completed.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if not match:
            raise RuntimeError(f"{bench}: unread line '{line}'")
        figures[match.group(1)] = [float(match.group(2))]
    if not figures:
        raise RuntimeError(f"{bench}: the figures script printed no figure")
    return figures
