* rfdc_rect between two sources, for the net check
.include rfdc_rect.spice
Vp rfp 0 sin(0 0.3 900e6)
Vn rfn 0 sin(0 -0.3 900e6)
Xdut RFP rfn vout 0
+ VBN vbp rfdc_rect
Vbn vbn 0 0.3
Vbp vout vbp 0.3
Rload vout 0 10k
Cstore vout 0 5p
.control
let inside = 1
.endc
.end
