# ----------------------------------------------------------------------------------------------------------------
# model_cli.py   run the model's programs and read their figures
# ----------------------------------------------------------------------------------------------------------------
import re
import subprocess


def run(binary, args, ok=True):
    proc = subprocess.run([str(binary)] + [str(a) for a in args], capture_output=True, text=True, timeout=120)
    if ok:
        assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    return proc


def figures(text):
    """The `name = value` lines; a figure printed twice fails."""
    out = {}
    for ln in text.splitlines():
        m = re.match(r"^([a-z_][a-z0-9_.]*) = (\S+)$", ln)
        if m:
            assert m.group(1) not in out, f"{m.group(1)} printed twice"
            out[m.group(1)] = float(m.group(2))
    return out
