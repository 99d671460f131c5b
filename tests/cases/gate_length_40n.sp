* gate-length check case, three devices that ASAP7 cannot draw
.include devices.inc

.subckt case VDD VSS A Y
xpa Y A VDD VDD pfet nf=8 len=20n
xpa Y A VDD VDD pfet nf=8 len=40n
xna Y A VSS VSS nfet nf=8
.ends case

N1 y a 0 0 nmos_rvt l=40n nfin=2
N2 y a 0 0 nmos_rvt l=20n nfin=2

.subckt long d g s b len=100n
xlong d g s b nfet_slvt nf=4 len={len}
.ends long
