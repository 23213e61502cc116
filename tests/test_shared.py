import math
import subprocess
import sys

import pytest

from micawave import ngspice, shared

RC = """rc step, 1 us
V1 in 0 dc 1
R1 in out 1k
C1 out 0 1n
.ic v(out)=0
.end
"""


def test_a_run_stops_takes_alter_and_resumes(tmp_path):
    session = shared.Session(tmp_path)
    session.load(RC)
    session.run_until(1e-6, "tran 1e-9 5e-6 0 1e-9 uic")
    assert session.vector("time")[-1] == pytest.approx(1e-6, rel=1e-9)
    assert session.vector("v(out)")[-1] == pytest.approx(1 - math.exp(-1), rel=1e-4)
    session.command("alter V1 dc = 0")
    session.run_until(2e-6, "")
    assert session.vector("v(out)")[-1] == pytest.approx((1 - math.exp(-1)) * math.exp(-1), rel=1e-4)


def test_a_second_run_in_the_process_holds_the_kit_models(tmp_path):
    deck = "\n".join(["nmos at 1 V", ".lib cornerMOShv.lib mos_tt", "Vd d 0 dc 1", "Vg g 0 dc 1",
                      "XM d g 0 0 sg13_hv_nmos w=5u l=0.45u ng=2 m=1", ".end", ""])
    readings = []
    for index in range(2):
        session = shared.Session(tmp_path / str(index))
        session.load(deck)
        session.command("op")
        readings.append(float(session.vector("i(vd)")[0]))
    batch = ngspice.run(deck.replace(".end", ".control\nop\nlet id = i(vd)\nprint id\n.endc\n.end"), tmp_path / "batch",
                        raw=False)
    assert readings[0] == readings[1] == pytest.approx(batch.figures["id"], rel=1e-5)


def test_an_ngspice_error_fails_with_its_message(tmp_path):
    session = shared.Session(tmp_path)
    with pytest.raises(shared.SharedError, match="unknown subckt"):
        session.load("bad\nXM d g 0 0 nokit_nmos w=5u l=0.45u\nV1 d 0 1\n.end\n")
    with pytest.raises(shared.SharedError, match="no real vector v\\(nowhere\\)"):
        session.vector("v(nowhere)")


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(shared.SharedError, match="no libngspice"):
        shared._Library(ngspice.KIT, tmp_path / "libngspice.so.0")
    shared.Session(tmp_path)
    with pytest.raises(shared.SharedError, match="this process holds libngspice"):
        shared.Session(tmp_path, library=str(tmp_path / "libngspice.so.0"))


def test_a_run_that_ngspice_ends_fails_and_stays_failed(tmp_path):
    # The library calls back instead of exiting on quit, so the process goes on and must refuse
    script = (f"from micawave import shared\n"
              f"session = shared.Session({str(tmp_path)!r})\n"
              f"try:\n    session.command('quit')\nexcept shared.SharedError as error:\n    print('first', error)\n"
              f"try:\n    session.command('op')\nexcept shared.SharedError as error:\n    print('second', error)\n")
    finished = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, timeout=120)
    assert "first" in finished.stdout and "exited with status" in finished.stdout
    assert "second" in finished.stdout and "has exited" in finished.stdout
