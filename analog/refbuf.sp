* reference buffer, logic clock and TDC clear
.include devices.inc

.subckt refbuf VDD VSS REF OUT CKL RSTB
* input
xinp refb REF VDD VDD pfet nf=4 ; 4 fins: fans out to four paths
xinn refb REF VSS VSS nfet nf=4 ; 4 fins: fans out to four paths

* DTC drive
xoutp OUT refb VDD VDD pfet nf=4 ; 4 fins: DTC input and c_block
xoutn OUT refb VSS VSS nfet nf=4 ; 4 fins: DTC input and c_block

* logic clock
xcklap refc refb VDD VDD pfet nf=2 ; 2 fins: predriver
xcklan refc refb VSS VSS nfet nf=2 ; 2 fins: predriver
xcklbp CKL refc VDD VDD pfet nf=4 ; 4 fins: clock root and c_block
xcklbn CKL refc VSS VSS nfet nf=4 ; 4 fins: clock root and c_block

* clear delay, RC half
xpre1 hold1 refb VDD VDD pfet nf=2 ; 2 fins: recharges 5 fF in a few ps
xen1 hold1 refb dis1 VSS nfet nf=2 ; 2 fins: on-resistance near the 6 kOhm resistor
rdis1 dis1 VSS {6e3*r_scale}
chold1 hold1 VSS {5e-15*c_scale}
xdet1p fire1 hold1 VDD VDD pfet nf=1 ; 1 fin: light load on the slow node
xdet1n fire1 hold1 VSS VSS nfet nf=1 ; 1 fin: light load on the slow node

* clear delay, subthreshold half
* The starved device sits at 0.38 VDD, below threshold, where its current rises with
* temperature. That offsets the RC half, which is slowest at the hot ss corner.
* The parallel resistor bounds the delay when slow devices run cold.
xpre2 hold2 refb VDD VDD pfet nf=2 ; 2 fins: recharges hold2 in a few ps
xen2 hold2 fire1 dis2 VSS nfet nf=2 ; 2 fins: switch in series with the starved device
xstarve dis2 bias VSS VSS nfet nf=14 ; 14 fins: sets the second half near 230 ps
rpar dis2 VSS {500e3*r_scale}
chold2 hold2 VSS {1.5e-15*c_scale}
xdet2p fire2 hold2 VDD VDD pfet nf=1 ; 1 fin: light load on the slow node
xdet2n fire2 hold2 VSS VSS nfet nf=1 ; 1 fin: light load on the slow node

* starving bias, 0.38 VDD
rbiasp VDD bias {24.8e3*r_scale}
rbiasn bias VSS {15.2e3*r_scale}
cbias bias VSS {20e-15*c_scale}

* clear, low once REF is low and the delay has fired
xclrap RSTB refb VDD VDD pfet nf=4 ; 4 fins: arms two capture flops within 50 ps
xclrbp RSTB fire2 VDD VDD pfet nf=4 ; 4 fins: arms two capture flops within 50 ps
xclran RSTB refb clrn VSS nfet nf=4 ; 4 fins: matches the pull-up
xclrbn clrn fire2 VSS VSS nfet nf=4 ; 4 fins: matches the pull-up

* wire loads
crefb refb VSS {c_local*wire_scale*c_scale}
crefc refc VSS {c_local*wire_scale*c_scale}
chold1w hold1 VSS {c_local*wire_scale*c_scale}
cdis1 dis1 VSS {c_local*wire_scale*c_scale}
cfire1 fire1 VSS {c_local*wire_scale*c_scale}
chold2w hold2 VSS {c_local*wire_scale*c_scale}
cdis2 dis2 VSS {c_local*wire_scale*c_scale}
cfire2 fire2 VSS {c_local*wire_scale*c_scale}
cbiasw bias VSS {c_local*wire_scale*c_scale}
cclrn clrn VSS {c_local*wire_scale*c_scale}
.ends refbuf
