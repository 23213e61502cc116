* Wide diode-connected sg13_hv_nmos at 150 nA, W/L = 200 so 0.75 nA a square sits in weak inversion
.include corner.spi

Ibias 0 d dc 150n ac 1
XMn d d 0 0 sg13_hv_nmos w=200u l=1u ng=10 m=1

.save v(d)
.ac lin 1 1 1
.end
