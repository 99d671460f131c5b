* rxpll bias cell operating point, each output into the stand-in of an oscillator's input

* bias.inc holds the corner header and the cells' netlist
.include "bias.inc"
.include "../dco_input.sp"

vdco vdd_dco 0 {vdd}
venb enb_src 0 0
renb enb_src enb {1e3*r_scale}
xbias vdd_dco 0 enb ib0 ib1 bias
xib0 vdd_dco ib0 dco_input
xib1 vdd_dco ib1 dco_input

.control
op
print all
quit
.endc
.end
