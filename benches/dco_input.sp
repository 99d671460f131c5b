* stand-in for a second oscillator's bias input, drawn as the input diode in analog/dco.sp

.subckt dco_input VDD IB
rdegin VDD IS {3e3*r_scale}
xdiode IT IB IS VDD pfet_slvt nf=24
xdiode2 IB IB IT VDD pfet_slvt nf=24
cwis IS 0 {c_local*wire_scale*c_scale}
.ends dco_input
