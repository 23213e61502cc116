# Input of the settle grid tests, written by hand in the form benches/settle_grid.py writes. The run has no vterm_max_v.

[[run]]
design = "cy55f_w1_b0.8"
cy_f = 5.496e-14
nmos_width_m = 1e-05
pmos_width_m = 2e-05
bias_v = 0.8
power_dbm = 0.0
rload_ohm = 10000.0
corner = "tt"
way = "prediction"
guess_v = 2.3549
guess_error = 0.1
settled = true
cycles = 480
held = 3
restarts = 1
refusals = ["drift xdut.gp1 mean"]
vout_v = 2.3452
pce_pct = 55.0
predicted_vout_v = 2.3549
predicted_pce_pct = 55.46
predicted_vterm_max_v = 3.1376
reason = ""
