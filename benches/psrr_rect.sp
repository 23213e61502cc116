* rfdc_rect supply rejection: ripple on vout with the RF sources off, bench match and replica-fed bias
.include header.spi
.include cell.spice
.include bench.spi

* BALUN SOURCE OFF
Rsp 0 ap 25
Rsn 0 an 25

* MATCH
Lsp ap rfp {lseries}
Lsn an rfn {lseries}
Csh rfp rfn {cshunt}

* CORE
Xdut rfp rfn vout 0 vbn vbp rfdc_rect

* BENCH BIAS
Vbn bn 0 {vbn_level}
Rbn bn vbn {rbn}
Vbp vout bp {vbp_level}
Rbp bp vbp {rbp}

* OUTPUT
Vout vout 0 dc {vdc} ac 1

.save v(vout) v(rfp) v(rfn) v(xdut.gn1) v(xdut.gn2) v(xdut.gp1) v(xdut.gp2)
.ac dec 1 10k 1meg
.end
