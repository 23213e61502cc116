# Harmonic core and the Table VI comparison

The harmonic core of `micawave` reads one period of a waveform the way a harmonic-balance simulator reports it. `micawave.harmonics` gives the components of x(t) = X_0 + sum |X_k| cos(k w t + arg X_k), the cosine form of eq. 6 of the waveform-guided paper ("Design Method of Self-Driving RF-DC Rectifier Based on Waveform-Guided Solutions to Passive Matching Network", Section II), the normalised components of Table VI, the waveform distance of eq. 28 and the source model of eq. 4. `micawave.classe` gives the ideal class-E target waveforms in the rectifier sense.

## Conventions

| Quantity | Definition |
|---|---|
| X_0 | Mean of the period |
| X_k | (2/N) sum x_n exp(-j k w t_n), with t_n the absolute time of each sample |
| Normalised DC | X_0 / \|X_1\|, a signed real number |
| Normalised harmonic | X_k / X_1, so its phase is arg X_k - arg X_1 |
| Waveform distance | Eq. 28 as printed, the integral of (x' - x)^2 over the integral of x^2 (an energy ratio), with x the target |
| Distance rms | The square root of the energy ratio |
| Source amplitude | V = sqrt(8 R P), the open-circuit amplitude of a source of resistance R that makes P available |

Phases refer to absolute time, so a late window of a transient keeps the phase of the source. The input must be one whole period on a uniform grid, given either without its closing point (N samples at a step of T/N) or with it (N + 1 samples, the last one dropped). A step may differ from the mean step, and the span from one period, by at most 1e-6 of a step. An empty input, a NaN or infinite sample, time that does not increase, a non-uniform grid, a span that is not one period and fewer than 2K + 1 samples for K harmonics each raise `WaveformError` with the sample or figure that showed it. A zero fundamental cannot be normalised, and a target with no energy has no distance.

The sample count is checked against the harmonics asked, not against what the waveform holds. Content above N/2 aliases onto the lower harmonics without an error, so a transient must be resampled finely enough for its edges before it is read.

## Class-E target

The textbook ideal class-E amplifier has 50 % duty, zero-voltage and zero-slope switching, a shunt capacitance and an infinite-Q series load. With the switch closing at the start of the cycle, the load current is I_m sin(theta + phi) with I_m sin phi = I and I_m cos phi = -pi I / 2, so phi = pi - atan(2/pi) and I_m = 1.862 I for a DC feed current I. The voltage is scaled so that its mean (the supply) is 1, which puts its peak at 3.562. The switch current peaks at 2.862 and drops from 2 to 0 at turn-off.

The time origin is then moved to the rising zero crossing of the fundamental of the current into the switch and its shunt capacitor, which lies atan(2/pi) = 0.567 rad after the switch closes. Last, the switch current is negated into the rectifier sense. Negation leaves every X_k / X_1 unchanged and turns the DC ratio negative, so the DC ratio is compared by magnitude. The origin must be taken before the flip. Taken from the flipped current, it moves by half a period and turns the sign of every even ratio, and the second harmonic then misses Table VI by 1.06 (voltage) and 0.65 (current), as in the review table (H1).

## Table VI comparison

`make table-vi` runs `tests/test_table_vi.py` on the ideal waveforms at 8192 samples a period against `tests/fixtures/table_vi_ideal.csv`, the Ideal row of Table VI (Section IV-D) as printed. Each harmonic must lie within 0.10 of the published ratio as a complex distance, and each DC ratio within 0.05 by magnitude. The figures below are from that run.

| Waveform | k | Published | Measured | Error | Bound |
|---|---|---|---|---|---|
| voltage | 0 | 0.60 | 0.610 | 0.0102 | 0.05 |
| voltage | 1 | 1.00/0.00 | 1.000/0.00 | 0.0000 | 0.10 |
| voltage | 2 | 0.54/2.46 | 0.517/2.51 | 0.0366 | 0.10 |
| voltage | 3 | 0.16/-1.04 | 0.136/-0.73 | 0.0521 | 0.10 |
| voltage | 4 | 0.06/2.72 | 0.087/-2.93 | 0.0530 | 0.10 |
| voltage | 5 | 0.03/-0.57 | 0.049/0.41 | 0.0406 | 0.10 |
| current | 0 | 0.69 | -0.663 | 0.0266 | 0.05 |
| current | 1 | 1.00/0.00 | 1.000/0.00 | 0.0000 | 0.10 |
| current | 2 | 0.29/-1.70 | 0.358/-1.57 | 0.0798 | 0.10 |
| current | 3 | 0.17/1.14 | 0.141/1.47 | 0.0590 | 0.10 |
| current | 4 | 0.09/-1.38 | 0.121/-0.73 | 0.0737 | 0.10 |
| current | 5 | 0.06/1.61 | 0.084/2.61 | 0.0723 | 0.10 |

Every harmonic lies within 0.080 and every DC ratio within 0.027, so the margins to the bounds are 0.020 and 0.023. The worst entry is the second current harmonic. The published row comes from the paper's own solver, so it is not the textbook waveform to the printed two digits. The voltage phase of k = 4 reads -2.93 against 2.72, which is 0.63 rad apart across the branch cut, and at a magnitude of 0.06 to 0.09 that is 0.053 as a distance.

The planted fault `harmonic_phase_flipped` conjugates every harmonic in the extractor. Under it the same run prints six entries out of bounds, the largest 0.644 (voltage, k = 2) and 0.647 (current, k = 2), and fails. signoff applies the patch to a copy and runs `make table-vi` there.

## Second checks

| Check | Case | Expected | Measured | Run |
|---|---|---|---|---|
| Fourier extractor | Three sets of four tones, unequal amplitudes, phases in both orders, open and closed grids, starting at 0 and at 1234.37 periods | Each component exact | Within 1e-9 | `pytest tests/test_harmonics.py` |
| Waveform distance | 1.1 cos against cos | energy_ratio = 0.01, rms = 0.1 | 0.010000 and 0.100000 | `pytest -s tests/test_harmonics.py -k ten_percent` |
| Source model | 50 Ohm source of sqrt(8 R P) = 0.6325 V at 0 dBm into 50 Ohm, ngspice transient, 30 periods at 900 MHz | 1.000 mW | 0.99997 mW (-0.003 %) | `pytest -s tests/test_harmonics.py -k ngspice`, deck `tests/cases/source_power.sp` |

The ngspice deck takes its amplitude from `source_amplitude` through an included `.param`, so a factor of 2 in eq. 4 shows as a factor of 4 in power against a tolerance of 0.1 %.
