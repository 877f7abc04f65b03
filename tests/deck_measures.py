import re
import subprocess


def run_measures(work, deck, names):
    """Runs a deck in ngspice from work and returns its measures, each named one present."""
    (work / "check.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "check.sp"], cwd=work, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    values = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", run.stdout, re.MULTILINE))
    for name in names:
        assert name in values, f"measure {name} missing:\n{run.stdout}"
    return {name: float(value) for name, value in values.items()}
