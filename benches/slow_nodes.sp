rfdc_rect slow-node figures at 900 MHz: Rg, the Cy unit and the gate capacitances

.param rg_w=0.5e-6 rg_l=68e-6 c_w=18.2e-6 c_l=18.2e-6
.param mos_l=0.45e-6 nmos_w=10e-6 pmos_w=20e-6 fingers=4 vg=0
.include corner.spi

Vr bias 0 dc 1
XRg bias 0 0 rhigh w={rg_w} l={rg_l} m=1 b=0
Vc plate 0 dc 0 ac 1
XCu plate 0 cap_cmim w={c_w} l={c_l} m=1
Vgn gn 0 dc {vg} ac 1
XMn dn gn 0 0 sg13_hv_nmos w={nmos_w} l={mos_l} ng={fingers} m=1
Vdn dn 0 0
Vgp gp 0 dc {-vg} ac 1
XMp dp gp 0 0 sg13_hv_pmos w={pmos_w} l={mos_l} ng={fingers} m=1
Vdp dp 0 0

.control
set num_threads=1
op
let rg = 1/abs(i(Vr))
echo rg_ohm = $&rg

ac lin 1 900e6 900e6
let cu = abs(imag(i(Vc)))/(2*pi*900e6)
let tau = op1.rg*cu
let tau_cycles = tau*900e6
echo cunit_f = $&cu
echo rg_cy_s = $&tau
echo rg_cy_cycles = $&tau_cycles
let cgn = abs(imag(i(Vgn)))/(2*pi*900e6)
let cgp = abs(imag(i(Vgp)))/(2*pi*900e6)
echo cgate_n_off_f = $&cgn
echo cgate_p_off_f = $&cgp

* gate capacitance with 1 V of gate drive
alterparam vg=1.0
reset
ac lin 1 900e6 900e6
let cgn = abs(imag(i(Vgn)))/(2*pi*900e6)
let cgp = abs(imag(i(Vgp)))/(2*pi*900e6)
echo cgate_n_on_f = $&cgn
echo cgate_p_on_f = $&cgp
.endc
.end
