"""Benches on stand-in cells"""

import re
import subprocess

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


def run_bench(folder, bench, header, timeout):
    """Run a bench body below our own header lines; returns exit code, output and figures."""
    body = bench.read_text().split("\n", 1)[1]
    deck = folder / bench.name
    deck.write_text("\n".join(header) + "\n" + body)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          timeout=timeout)
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    return done.returncode, done.stdout, figures
