rfdc_rect replica slope factor: diode-connected sg13_hv_nmos and sg13_hv_pmos swept through weak inversion
.include corner.spi
.include fit.spi

* NMOS REPLICA
Vd d 0 dc 0
Vsn d dn 0
XMn dn dn 0 0 sg13_hv_nmos w={fit_w} l={fit_l} ng=1 m=1

* PMOS REPLICA
Vsp d sp 0
XMp 0 0 sp sp sg13_hv_pmos w={fit_w} l={fit_l} ng=1 m=1

.save v(d) i(vsn) i(vsp)
.dc Vd 0 1.2 1m
.end
