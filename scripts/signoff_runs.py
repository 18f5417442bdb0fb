"""Configurations beside the sign-off one, and `signoff sim` calls, for the recording scripts"""

import subprocess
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
