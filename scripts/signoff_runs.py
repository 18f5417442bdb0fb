"""Configurations beside the sign-off one, and `signoff sim` calls, for the recording scripts"""

import subprocess
import tomllib
from pathlib import Path

SIGNOFF_CONFIG = "signoff/ldo.toml"


def config_file(path, benches=(), extra="", base=SIGNOFF_CONFIG):
    """Write a configuration that includes the sign-off one and adds benches (name, deck, minutes) and extra text."""
    text = f'include = "{base}"\n'
    for name, deck, minutes in benches:
        text += f'\n[[bench]]\nname = "{name}"\ndeck = "{deck}"\nminutes = {minutes}\n'
    text += extra
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def simulate(config, benches, corners, out, at=None, jobs=1, schematic=False, samples=None):
    """Run `signoff sim` on benches at corners, each `at` value a string or a list, and return the finished process."""
    if isinstance(benches, str):
        benches = [benches]
    if isinstance(corners, str):
        corners = [corners]
    command = ["signoff", "sim", str(config), *benches, "--corner", ",".join(corners), "-j", str(jobs), "--out", str(out)]
    if schematic:
        command.append("--schematic")
    for key, values in (at or {}).items():
        text = values if isinstance(values, str) else ",".join(str(value) for value in values)
        command += ["--at", f"{key}={text}"]
    if samples:
        command += ["--samples", str(samples)]
    return subprocess.run(command, capture_output=True, text=True)


def run_tag():
    """The commit that a recording runs on, marked when files outside the recorded results differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                  ":(exclude)doc/results"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return commit.stdout.strip() + (" with uncommitted changes" if changes.stdout.strip() else "")


def netlist_note(config_text=None):
    """Which blocks the sign-off configuration simulates from their layout."""
    if config_text is None:
        config_text = Path(SIGNOFF_CONFIG).read_text()
    drawn = [cell["name"] for cell in tomllib.loads(config_text).get("cell", []) if "layout" in cell]
    if not drawn:
        return "every block schematic"
    return f"{', '.join(drawn[:-1]) + ' and ' if len(drawn) > 1 else ''}{drawn[-1]} extracted from their drawn layout, " \
           "the rest schematic"
