# Input of the match report tests, [[spec]] rows in the form of signoff/rfdc.toml.

[[spec]]
name = "rect_vout_m10dbm"
figure = "rf_rect.vout_v"
min = 1.0
corners = ["tt", "ss_cold", "ff_hot"]
at = {pav_dbm = -10, rload = 100e3, freq = 900e6}

[[spec]]
name = "rect_vout_3dbm"
figure = "rf_rect.vout_v"
min = 1.0
at = {pav_dbm = 3, rload = [10e3, 100e3], freq = 900e6}

[[spec]]
name = "rect_vout_0dbm_cold"
figure = "rf_rect.vout_v"
min = 1.0
corners = ["ss_cold"]
at = {pav_dbm = 0, rload = 10e3, freq = 900e6}

[[spec]]
name = "rect_pce_0dbm"
figure = "rf_rect.pce_pct"
min = 45
corners = ["tt", "ss_cold", "ff_hot"]
at = {pav_dbm = 0, rload = 10e3, freq = 900e6}

[[spec]]
name = "rect_psrr_10k"
figure = "psrr_rect.psrr_10k_db"
min = 40
at = {vdc = [1.2, 3.3]}
