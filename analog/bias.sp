* constant-gm and threshold-referenced current reference with start-up, shared by two loops
.include devices.inc

* ENB low enables the reference. ENB high turns it and both outputs off.
* Each output is the sum of a constant-gm current, which rises about 1.7 times from -40 to
* 125 C, and a threshold-referenced current, which falls. Their ratio sets the temperature
* coefficient that holds the ring's frequency at a fixed code.
.subckt bias VDD VSS ENB IB0 IB1

* constant-gm core
* Every device is a four-high stack of 20 nm gates, each with its own offset.
xpa VN VP PA3 VDD pfet nf=64 ; 64 fins, four high: mirror of xpb
xpa2 PA3 VP PA2 VDD pfet nf=64 ; as xpa
xpa3 PA2 VP PA1 VDD pfet nf=64 ; as xpa
xpa4 PA1 VP VDD VDD pfet nf=64 ; as xpa
xna VN VN NA3 VSS nfet nf=32 ; 32 fins, four high: unit device of the 1:8 pair, near weak inversion
xna2 NA3 VN NA2 VSS nfet nf=32 ; as xna
xna3 NA2 VN NA1 VSS nfet nf=32 ; as xna
xna4 NA1 VN VSS VSS nfet nf=32 ; as xna
xpb VP VP PB3 VDD pfet nf=64 ; low VSG leaves headroom for xnb and rset
xpb2 PB3 VP PB2 VDD pfet nf=64 ; as xpb
xpb3 PB2 VP PB1 VDD pfet nf=64 ; as xpb
xpb4 PB1 VP VDD VDD pfet nf=64 ; as xpb
xnb VP VN NB3 VSS nfet nf=256 ; 8 times xna, sets the gm
xnb2 NB3 VN NB2 VSS nfet nf=256 ; as xnb
xnb3 NB2 VN NB1 VSS nfet nf=256 ; as xnb
xnb4 NB1 VN VS VSS nfet nf=256 ; as xnb
rset VS VSS {7.6e3*r_scale}

* threshold-referenced core
* xnt holds its own gate-source voltage across rvt, and the follower xnf sets the gate of xnt
* from its drain. The current goes as that voltage over rvt and falls with temperature.
xnt YT XT NT1 VSS nfet_lvt nf=32 ; 32 fins, two high: its gate-source voltage is the reference
xnt2 NT1 XT VSS VSS nfet_lvt nf=32 ; as xnt
xnf PT YT XT VSS nfet_slvt nf=128 ; 128 fins SLVT: low gate-source voltage keeps YT within the supply
rvt XT VSS {30e3*r_scale}
xpt PT PT PT3 VDD pfet nf=32 ; 32 fins, four high: diode of the threshold mirror
xpt2 PT3 PT PT2 VDD pfet nf=32 ; as xpt
xpt3 PT2 PT PT1 VDD pfet nf=32 ; as xpt
xpt4 PT1 PT VDD VDD pfet nf=32 ; as xpt
xpy YT PT PY3 VDD pfet nf=32 ; mirror of xpt into xnt
xpy2 PY3 PT PY2 VDD pfet nf=32 ; as xpy
xpy3 PY2 PT PY1 VDD pfet nf=32 ; as xpy
xpy4 PY1 PT VDD VDD pfet nf=32 ; as xpy
xpc NC PT PC3 VDD pfet nf=32 ; copy into the output diode xnc
xpc2 PC3 PT PC2 VDD pfet nf=32 ; as xpc
xpc3 PC2 PT PC1 VDD pfet nf=32 ; as xpc
xpc4 PC1 PT VDD VDD pfet nf=32 ; as xpc
xnc NC NC NC3 VSS nfet nf=32 ; 32 fins, four high: gate of the threshold outputs
xnc2 NC3 NC NC2 VSS nfet nf=32 ; as xnc
xnc3 NC2 NC NC1 VSS nfet nf=32 ; as xnc
xnc4 NC1 NC VSS VSS nfet nf=32 ; as xnc

* outputs, each the sum of both references
xo0 IB0 VN O03 VSS nfet nf=77 ; about 2.4 times xna for IB0
xo02 O03 VN O02 VSS nfet nf=77 ; as xo0
xo03 O02 VN O01 VSS nfet nf=77 ; as xo0
xo04 O01 VN VSS VSS nfet nf=77 ; as xo0
xo1 IB1 VN O13 VSS nfet nf=77 ; about 2.4 times xna for IB1
xo12 O13 VN O12 VSS nfet nf=77 ; as xo1
xo13 O12 VN O11 VSS nfet nf=77 ; as xo1
xo14 O11 VN VSS VSS nfet nf=77 ; as xo1
xt0 IB0 NC T03 VSS nfet nf=134 ; about 4.1 times xnc for IB0
xt02 T03 NC T02 VSS nfet nf=134 ; as xt0
xt03 T02 NC T01 VSS nfet nf=134 ; as xt0
xt04 T01 NC VSS VSS nfet nf=134 ; as xt0
xt1 IB1 NC T13 VSS nfet nf=134 ; about 4.1 times xnc for IB1
xt12 T13 NC T12 VSS nfet nf=134 ; as xt1
xt13 T12 NC T11 VSS nfet nf=134 ; as xt1
xt14 T11 NC VSS VSS nfet nf=134 ; as xt1

* start-up of the constant-gm core
* The sense inverter is skewed so X falls well before VN reaches its running level.
xsup X VN SU1 VDD pfet nf=1 ; 1 fin, two high: weak pull-up, little static current
xsup2 SU1 VN VDD VDD pfet nf=1 ; as xsup
xsdn X VN VSS VSS nfet nf=8 ; 8 fins: overpowers xsup once the core conducts
xkick VP X VN VSS nfet nf=1 ; 1 fin: pulls VP down and VN up until the core conducts

* start-up of the threshold-referenced core
* XT runs near 0.22 V, low for a plain inverter, so the sense device is SLVT and the pull-up
* a four-high stack.
xtsup XS XT TS3 VDD pfet nf=1 ; 1 fin, four high: weaker than xsup
xtsup2 TS3 XT TS2 VDD pfet nf=1 ; as xtsup
xtsup3 TS2 XT TS1 VDD pfet nf=1 ; as xtsup
xtsup4 TS1 XT VDD VDD pfet nf=1 ; as xtsup
xtsdn XS XT VSS VSS nfet_slvt nf=16 ; 16 fins SLVT: overpowers xtsup once xnt conducts
xtkick PT XS YT VSS nfet nf=1 ; 1 fin: pulls YT up from PT until xnt conducts

* enable
xenp EN ENB VDD VDD pfet nf=1 ; 1 fin: static
xenn EN ENB VSS VSS nfet nf=1 ; 1 fin: static
xoffn VN ENB VSS VSS nfet nf=2 ; 2 fins: holds VN low while disabled
xoffx X ENB VSS VSS nfet nf=2 ; 2 fins: stops the start-up while disabled
xoffp VP EN VDD VDD pfet nf=2 ; 2 fins: holds VP high while disabled
xofft XT ENB VSS VSS nfet nf=2 ; as xoffn, for XT
xoffy YT ENB VSS VSS nfet nf=2 ; as xoffn, for YT
xoffc NC ENB VSS VSS nfet nf=2 ; as xoffn, for NC
xoffs XS ENB VSS VSS nfet nf=2 ; as xoffx
xoffpt PT EN VDD VDD pfet nf=2 ; as xoffp, for PT

* wire loads
cwvn VN VSS {c_local*wire_scale*c_scale}
cwvp VP VSS {c_local*wire_scale*c_scale}
cwvs VS VSS {c_local*wire_scale*c_scale}
cwx X VSS {c_local*wire_scale*c_scale}
cwen EN VSS {c_local*wire_scale*c_scale}
cwxt XT VSS {c_local*wire_scale*c_scale}
cwyt YT VSS {c_local*wire_scale*c_scale}
cwpt PT VSS {c_local*wire_scale*c_scale}
cwnc NC VSS {c_local*wire_scale*c_scale}
cwxs XS VSS {c_local*wire_scale*c_scale}

.ends bias
