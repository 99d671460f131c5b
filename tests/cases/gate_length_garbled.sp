* gate-length check case, garbled: a length that is no number and a subcircuit left open

.subckt case VDD VSS A Y
xpa Y A VDD VDD pfet nf=8 len=2O0n
xna Y A VSS VSS nfet nf=8
