import os

import numpy as np

from micawave.classe import ideal_class_e
from micawave.harmonics import deviations, fourier, normalise, read_normalised_table, worst

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLE = os.path.join(ROOT, "tests", "fixtures", "table_vi_ideal.csv")

HARMONIC_BOUND = 0.10  # complex distance of X_k / X_1
DC_BOUND = 0.05  # X_0 / |X_1| by magnitude
SAMPLES = 8192


def test_ideal_class_e_against_table_vi():
    published = read_normalised_table(TABLE)
    waves = ideal_class_e(SAMPLES)
    measured = {"voltage": waves.voltage, "current": waves.current}
    assert sorted(published) == sorted(measured)

    rows = []
    for waveform in ("voltage", "current"):
        spectrum = fourier(waves.time, measured[waveform], waves.period, harmonics=len(published[waveform].ratios))
        normalised = normalise(spectrum)
        for row in deviations(waveform, normalised, published[waveform], HARMONIC_BOUND, DC_BOUND):
            ratio = normalised.ratio(row.k)
            shown = f"{ratio.real:.3f}" if row.k == 0 else f"{abs(ratio):.3f}/{np.angle(ratio):.2f}"
            verdict = "" if row.within else "  out of bounds"
            print(f"table_vi_{waveform}_{row.k}_error = {row.error:.4f}  (measured {shown}, bound {row.bound:.2f})"
                  f"{verdict}")
            rows.append(row)

    largest = worst(rows)
    print(f"table_vi_worst = {largest.waveform} k={largest.k} error {largest.error:.4f} of {largest.bound:.2f}")
    assert all(row.within for row in rows), [row for row in rows if not row.within]
