* rfdc_rect unbiased start, -10 dBm at 900 MHz into 100 kOhm
.include setup.spi
.param rload=100k cstore=10p

* BALUN SOURCE
Vsp sp 0 sin(0 {vhalf} {freq} 0 0 0)
Vsn sn 0 sin(0 {vhalf} {freq} 0 0 180)
Rsp sp ap 25
Rsn sn an 25

* MATCH
Xmatch ap an mp mn match

* INPUT SENSE
Vip mp rfp 0
Vin mn rfn 0

* CORE WITH BIAS OFF
Xdut rfp rfn vout 0 vbn vbp rfdc_rect
Vbn vbn 0 0
Vbp vbp vout 0

* LOAD
Rload vout 0 {rload}
Cstore vout 0 {cstore}

.csparam rload={rload}
.csparam cstore={cstore}

.control
save v(vout) v(rfp) v(rfn) i(vip) i(vin)
run
linearize

* CYCLE WINDOWS
let period = 1/freq
let t_end = ncycles*period
let t_mid = (ncycles-100)*period
let t_start = (ncycles-200)*period
let t_dft = (ncycles-20)*period
let last = (time gt t_mid) and (time le t_end)
let prev = (time gt t_start) and (time le t_mid)
let tail = time gt t_dft

* SETTLING
let vout_last100_v = mean(last*v(vout))/mean(last)
let vout_prev100_v = mean(prev*v(vout))/mean(prev)
let vout_change = (vout_last100_v-vout_prev100_v)/vout_last100_v
* Storage current comes from the charge change. The mean of the interpolated
* capacitor current was off by about 2 % of the load current.
let icap_a = cstore*(vout_last100_v-vout_prev100_v)/(100*period)

* POWER
let pin = v(rfp)*i(vip)+v(rfn)*i(vin)
let pin_w = mean(last*pin)/mean(last)
let pload_w = mean(last*v(vout)*v(vout))/mean(last)/rload

* FUNDAMENTAL OVER LAST 20 CYCLES
let omega = 2*pi*freq
let vdiff = v(rfp)-v(rfn)
let idiff = (i(vip)-i(vin))/2
let vd_re = 2*mean(tail*vdiff*cos(omega*time))/mean(tail)
let vd_im = -2*mean(tail*vdiff*sin(omega*time))/mean(tail)
let id_re = 2*mean(tail*idiff*cos(omega*time))/mean(tail)
let id_im = -2*mean(tail*idiff*sin(omega*time))/mean(tail)

echo "ncycles = $&ncycles"
echo "vout_last100_v = $&vout_last100_v"
echo "vout_prev100_v = $&vout_prev100_v"
echo "vout_change = $&vout_change"
echo "icap_a = $&icap_a"
echo "pin_w = $&pin_w"
echo "pload_w = $&pload_w"
echo "vd_re = $&vd_re"
echo "vd_im = $&vd_im"
echo "id_re = $&id_re"
echo "id_im = $&id_im"
.endc
.end
