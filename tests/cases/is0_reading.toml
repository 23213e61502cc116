# One ngspice operating point of the NMOS table unit (sg13_hv_nmos, w = 5 um, l = 0.45 um, ng = 2,
# bulk on source) at tt, 27 C, read from the output of `op` and `print -i(Vd)`.
# The gate sits at the threshold of the tt table, so a hand calculation gives I_s0 from the reading:
# I_s0 / W = Id / (1 - exp(-Vds / Vt)) / W = 3.4242e-6 / 0.979059 / 5e-6 = 0.69948 uA/um.
device = "nmos"
corner = "tt"
vgs_v = 0.6499
vds_v = 0.1
drain_current_a = 3.424200e-06
i_s0_per_um_a = 0.69948e-06
