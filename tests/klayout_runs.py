import os
import shutil
import subprocess


def klayout(script, workspace, timeout=600, **values):
    """A KLayout script run under klayout -zz with the kit's PCells, in a TMPDIR of its own."""
    assert shutil.which("klayout"), "klayout is not on PATH"
    arguments = ["klayout", "-zz"]
    for key, value in values.items():
        arguments += ["-rd", f"{key}={value}"]
    scratch = workspace / "scratch"
    scratch.mkdir(exist_ok=True)
    env = dict(os.environ, TMPDIR=str(scratch),
               KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
    return subprocess.run(arguments + ["-r", script], capture_output=True, text=True, env=env, timeout=timeout)
