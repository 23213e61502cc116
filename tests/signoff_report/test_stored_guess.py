import tomllib
from pathlib import Path

from micawave import match
from micawave.cli import CONFIG, _config_files
from micawave.settings import MATCH

ROOT = Path(__file__).resolve().parents[2]
RUN = ROOT / "build" / "signoff" / "rfdc"


def spec_rows():
    rows = []
    for path in _config_files(CONFIG):
        with open(path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows


def test_stored_vout_agrees_with_the_signoff_run():
    points = match.read(MATCH)
    reported = []
    for corner in sorted({point.corner for point in points}):
        reported += match.reported_vouts(RUN / "report.json", RUN / "spec" / "values.csv", spec_rows(), corner)
    for item in reported:
        print(f"{item.row} at {item.corner}, {item.power_dbm:g} dBm, {item.rload_ohm:g} Ohm: {item.vout_v:.6g} V")
    stale = match.stale_vouts(points, reported)
    assert not stale, "\n".join(stale)
