# Unbiased start of rfdc_rect at -10 dBm

The `rfdc_rect` CCDD core starts with its gate bias off (vbn on gnd, vbp on vout), because the nanoamp bias reference that later drives vbn and vbp is powered from vout. That reference is designed to start from vout = 1.0 V, so the unbiased core must reach 1.0 V on its own. We simulated the unbiased core at -10 dBm available power, 900 MHz, into 100 kOhm, at ss_cold and at tt.

The unbiased core settles at 2.41 V at ss_cold and 2.31 V at tt, so it reaches 1.0 V with a wide margin at both corners.

## Testbench

The deck is `benches/study/unbiased_m10dbm.sp`. It includes a `setup.spi` that the driver `benches/study/unbiased_m10dbm.py` writes into every run folder, with the corner libraries, temperature, match subcircuit, `.ic` and `.tran` lines. The driver runs each deck through `micawave.ngspice`, so every run folder under `build/study/` also holds a copy of the kit `.spiceinit` with `set num_threads=1`, the deck as `deck.sp` and `ngspice.log`.

- Source: 50 Ohm generator with open-circuit amplitude V = sqrt(8 R P) = 0.2 V for 100 uW. The centre-tapped balun is modelled as two 0.1 V sources in antiphase, each with 25 Ohm in series.
- Match: low-pass L-section with ideal elements, a series L in each leg and a shunt C across rfp/rfn. It is sized at tt and reused at ss_cold.
- Load: 100 kOhm and 10 pF ideal from vout to gnd.
- Bias off: vbn to gnd and vbp to vout through 0 V sources.
- Time step: at most T/100. The deck stores the last 200 cycles and resamples them at T/100.
- Input impedance: fundamental of v(rfp) - v(rfn) over the differential current (i(rfp) - i(rfn))/2, by DFT over the last 20 cycles.
- Delivered power: cycle mean of v(rfp) i(rfp) + v(rfn) i(rfn) over the last 100 cycles.

| Corner | MOS | RES | CAP | Temperature |
| --- | --- | --- | --- | --- |
| tt | `mos_tt` | `res_typ` | `cap_typ` | 27 C |
| ss_cold | `mos_ss` | `res_wcs` | `cap_wcs` | -40 C |

Every operating point is found with the two-start secant. Two 300-cycle windows start from a guess and from the guess plus 0.1 V, and the vout at which the storage current is zero is interpolated from them. A 3000-cycle run then starts at that vout. It counts as settled when the mean of cycles 2901 to 3000 differs from the mean of cycles 2801 to 2900 by less than 0.1 %.

All figures below come from one invocation of `make study`, which writes the netlist, runs `benches/study/unbiased_m10dbm.py` in the project's virtual environment and keeps its output in `build/study/driver.log`. It takes about 2 minutes on one core.

## Match at tt

The first Zin estimate comes from a direct 50 Ohm drive with no match. Each later step sizes the L-section from the previous Zin and settles the core again.

| Step | Match (per leg, shunt) | Zin at tt (Ohm) | Change | Run |
| --- | --- | --- | --- | --- |
| 0 | none | 214.8 - j5785.6 | | `build/study/tt_nomatch` |
| 1 | 246.97 nH, 32.77 fF | 628.3 - j5120.1 | 13.5 % | `build/study/tt_it1_s1` |
| 2 | 128.60 nH, 87.42 fF | 643.9 - j4773.7 | 6.7 % | `build/study/tt_it2_s1` |
| 3 | 118.60 nH, 95.27 fF | 643.2 - j4726.7 | 0.98 % | `build/study/tt_it3_s1` |

The match used for both corners is therefore Lsp = Lsn = 118.60 nH with Csh = 95.27 fF across rfp/rfn. The fundamental differential input impedance at tt is 643.2 - j4726.7 Ohm, which is 35.4 kOhm in parallel with 36.7 fF. Note that this is a match with a Q of about 27.

## Results

| Corner | Run | Cycles | vout, cycles 2801 to 2900 | vout, cycles 2901 to 3000 | Relative change | Zin (Ohm) | Delivered power | 1 - abs(Gamma)^2 | Load power |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | `build/study/tt_it3_s1` | 3000 | 2.30976 V | 2.30976 V | 1.6e-7 | 643.2 - j4726.7 | 99.68 uW | 0.9987 | 53.35 uW |
| ss_cold | `build/study/ss_cold_s1` | 3000 | 2.41090 V | 2.41090 V | 3.6e-7 | 652.4 - j4949.2 | 98.27 uW | 0.9820 | 58.13 uW |

The settled runs started at 2.3107 V (tt) and 2.4120 V (ss_cold), both within 0.05 % of the settled value, and 3000 cycles are about 3.3 time constants of the load. The secant windows are `tt_it3_w1`, `tt_it3_w2`, `ss_cold_w1` and `ss_cold_w2` in `build/study/`.

The ss_cold Zin moves by about 5 % from the tt value, which costs 1.8 % of the available power through the fixed match. Conversion efficiency is 54 % at tt and 59 % at ss_cold. We have not traced why the cold corner converts better.

As a start-up check, `build/study/ss_cold_from0` runs 300 cycles at ss_cold from vout = 0 V. The mean of cycles 101 to 200 is 0.807 V and the mean of cycles 201 to 300 is 1.184 V, with the storage capacitor still charging at 34 uA. The core therefore passes 1.0 V within about 300 cycles (0.33 us) of the RF appearing. This run is a start-up transient and its figures are not settled values.

## Limits and workarounds

- At -40 C the initial operating point fails (gmin and source stepping) when only vout has an `.ic`, because xp and xn sit between two off devices. The driver also sets xdut.xp and xdut.xn to vout/2, near their settled mean, and stops on any stepping failure.
- The storage current is taken from the change in vout between the two 100-cycle means. The mean of the resampled capacitor current was off by about 2 % of the load current.
- The match is ideal and transforms 35 kOhm to 50 Ohm. A match with finite Q delivers less power, and this study does not cover that loss.
