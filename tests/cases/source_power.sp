* 50 Ohm source of open-circuit amplitude sqrt(8 R P) into a matched load
.include amplitude.spice
.param rsource=50 freq=900e6 period={1/freq}

vsource src 0 sin(0 {vsource} {freq})
rsource src out {rsource}
rload out 0 {rsource}

.tran {period/1000} {40*period} 0 {period/1000}
.meas tran power_w avg par('v(out)*v(out)/rsource') from={10*period} to={40*period}
.end
