# Input of the match table tests, written by hand in the form micawave match writes.

[[point]]
power_dbm = 0.0
rload_ohm = 10000.0
frequency_hz = 900000000.0
zin_re_ohm = 1626.0
zin_im_ohm = -2671.0
lseries_h = "48.3n"
cshunt_f = 2.728e-13
vout_v = 2.52
corner = "tt"
netlist = "build/netlist/rfdc_rect.spice"

[[point]]
power_dbm = -10.0
rload_ohm = 10000.0
frequency_hz = 900000000.0
zin_re_ohm = 2410.0
zin_im_ohm = -2950.0
lseries_h = 4.831e-08
cshunt_f = 2.85e-13
vout_v = 0.55
corner = "tt"
netlist = "test load, no netlist"
