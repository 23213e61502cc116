* Gate-source voltage of wide diode-connected replicas at the planned 150 nA
.include corner.spi

* W/L = 200 puts 150 nA at 0.75 nA a square, in weak inversion
Ibn 0 dn dc 150n
XMn dn dn 0 0 sg13_hv_nmos w=200u l=1u ng=10 m=1
Ibp dp 0 dc 150n
XMp dp dp top top sg13_hv_pmos w=200u l=1u ng=10 m=1
Vtop top 0 2.5

.control
op
let vgs_p = 2.5 - v(dp)
echo replica_vgs_n_v = $&v(dn)
echo replica_vgs_p_v = $&vgs_p
.endc
.end
