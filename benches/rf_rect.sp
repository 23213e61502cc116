* rfdc_rect rf transient: balun source, L-section match, bench bias, storage capacitor and load
.include corner.spi
.include setup.spi
.include cell.spice

* BALUN SOURCE
Vsp sp 0 sin(0 {vhalf} {fin} 0 0 0)
Vsn sn 0 sin(0 {vhalf} {fin} 0 0 180)
Rsp sp ap 25
Rsn sn an 25

* MATCH
Lsp ap mp {lseries}
Lsn an mn {lseries}
Csh mp mn {cshunt}

* INPUT SENSE
Vip mp rfp 0
Vin mn rfn 0

* CORE
Xdut rfp rfn vout 0 vbn vbp rfdc_rect

* BENCH BIAS
* Each level is fed through the small-signal resistance of the replica that will drive it.
Vbn bn 0 {vbn_level}
Rbn bn vbn {rbn}
Vbp vout bp {vbp_level}
Rbp bp vbp {rbp}

* LOAD
Rload vout 0 {rl}
Cstore vout 0 {cl}
.end
