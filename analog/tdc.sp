* 2-D Vernier TDC, 32 NAND latches on 11 X taps and 4 Y taps
.include devices.inc

* Every device is SLVT. A stage of two RVT inverters with its tap load takes about 16 ps,
* and tau_y must be 9 ps.

* Rising-edge capture with D tied high, cleared while RSTB is low. The master only
* sets while CK is low, so a CK that is already high at arming is not captured.
* CK must rise at least 40 ps after RSTB at ss, and in the loop START comes 100 ps
* or more after arming.
.subckt tdc_capture VDD VSS CK RSTB Q
* clear polarity
xrstp rst RSTB VDD VDD pfet_slvt nf=2 ; 2 fins: its fall starts the arming
xrstn rst RSTB VSS VSS nfet_slvt nf=1 ; 1 fin: the clear is not timed

* master
xmp1 mp rst VDD VDD pfet_slvt nf=2 ; 2 fins: sets the master 35 ps after arming at ss
xmp2 m CK mp VDD pfet_slvt nf=2 ; 2 fins: sets the master 35 ps after arming at ss
xmp3 m mb mp VDD pfet_slvt nf=1 ; 1 fin: holder
xmn1 m rst VSS VSS nfet_slvt nf=1 ; 1 fin: the clear has over a nanosecond
xmn2 m CK mn VSS nfet_slvt nf=1 ; 1 fin: holder
xmn3 mn mb VSS VSS nfet_slvt nf=1 ; 1 fin: holder
xmbp mb m VDD VDD pfet_slvt nf=1 ; 1 fin: feedback only
xmbn mb m VSS VSS nfet_slvt nf=1 ; 1 fin: feedback only

* slave, AOI22 held by Q
xsn1 qb CK sn1 VSS nfet_slvt nf=2 ; 2 fins: CK to Q starts the chain
xsn2 sn1 m VSS VSS nfet_slvt nf=2 ; 2 fins: in series with the CK device
xsn3 qb Q sn2 VSS nfet_slvt nf=1 ; 1 fin: holder
xsn4 sn2 RSTB VSS VSS nfet_slvt nf=1 ; 1 fin: holder
xsp1 qb Q sp VDD pfet_slvt nf=1 ; 1 fin: clear path
xsp2 qb RSTB sp VDD pfet_slvt nf=1 ; 1 fin: clear path
xsp3 sp CK VDD VDD pfet_slvt nf=1 ; 1 fin: clear path
xsp4 sp m VDD VDD pfet_slvt nf=1 ; 1 fin: clear path
xqp Q qb VDD VDD pfet_slvt nf=2 ; 2 fins: drives the first chain stage
xqn Q qb VSS VSS nfet_slvt nf=2 ; 2 fins: drives the first chain stage

crst rst VSS {c_local*wire_scale*c_scale}
cmp mp VSS {c_local*wire_scale*c_scale}
cm m VSS {c_local*wire_scale*c_scale}
cmn mn VSS {c_local*wire_scale*c_scale}
cmb mb VSS {c_local*wire_scale*c_scale}
cqb qb VSS {c_local*wire_scale*c_scale}
csn1 sn1 VSS {c_local*wire_scale*c_scale}
csn2 sn2 VSS {c_local*wire_scale*c_scale}
csp sp VSS {c_local*wire_scale*c_scale}
.ends tdc_capture

* Delay element of both chains. The X chain differs only by its heavier tap load.
.subckt tdc_stage VDD VSS A Y
xp1 mid A VDD VDD pfet_slvt nf=3 ; 3 fins: half the output stage
xn1 mid A VSS VSS nfet_slvt nf=3 ; 3 fins: half the output stage
xp2 Y mid VDD VDD pfet_slvt nf=6 ; 6 fins: tau_y = 9 ps into eight latches
xn2 Y mid VSS VSS nfet_slvt nf=6 ; 6 fins: tau_y = 9 ps into eight latches
cmid mid VSS {c_local*wire_scale*c_scale}
.ends tdc_stage

* S-R latch of two NANDs. Only nx is read, and ny closes the loop unloaded.
.subckt tdc_latch VDD VSS X Y Q
* X side
xpx nx X VDD VDD pfet_slvt nf=1 ; 1 fin: least load on the tap
xpxf nx ny VDD VDD pfet_slvt nf=1 ; 1 fin: matches the input device
xnx nx X sx VSS nfet_slvt nf=1 ; 1 fin: least load on the tap
xnxf sx ny VSS VSS nfet_slvt nf=1 ; 1 fin: matches the input device

* Y side
xpy ny Y VDD VDD pfet_slvt nf=1 ; 1 fin: least load on the tap
xpyf ny nx VDD VDD pfet_slvt nf=1 ; 1 fin: matches the input device
xny ny Y sy VSS nfet_slvt nf=1 ; 1 fin: least load on the tap
xnyf sy nx VSS VSS nfet_slvt nf=1 ; 1 fin: matches the input device

* output, high when X came first
xqp Q nx VDD VDD pfet_slvt nf=2 ; 2 fins: c_block and one logic input
xqn Q nx VSS VSS nfet_slvt nf=2 ; 2 fins: c_block and one logic input

cnx nx VSS {c_local*wire_scale*c_scale}
cny ny VSS {c_local*wire_scale*c_scale}
csx sx VSS {c_local*wire_scale*c_scale}
csy sy VSS {c_local*wire_scale*c_scale}
.ends tdc_latch

* X half of a latch with its other input high. Its second pull-up could never turn on
* and is left out.
.subckt tdc_dummy VDD VSS X
xp out X VDD VDD pfet_slvt nf=1 ; 1 fin: same gate as a latch input
xn out X s VSS nfet_slvt nf=1 ; 1 fin: same gate as a latch input
xns s VDD VSS VSS nfet_slvt nf=1 ; 1 fin: as in the latch
cout out VSS {c_local*wire_scale*c_scale}
cs s VSS {c_local*wire_scale*c_scale}
.ends tdc_dummy

* Extra gate load that makes tau_x 4/3 of tau_y with the same stage in both chains.
* Gate load tracks the stages over the corners far better than a weaker driver would.
.subckt tdc_ballast VDD VSS X
xp out X VDD VDD pfet_slvt nf=14 ; 14 fins: tau_x = 12 ps
xn out X VSS VSS nfet_slvt nf=14 ; 14 fins: tau_x = 12 ps
cout out VSS {c_local*wire_scale*c_scale}
.ends tdc_ballast

.subckt tdc VDD VSS START STOP RSTB Q31 Q30 Q29 Q28 Q27 Q26 Q25 Q24 Q23 Q22 Q21 Q20 Q19 Q18 Q17 Q16 Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 SQ
* edge capture
xcapstart VDD VSS START RSTB startq tdc_capture
xcapstop VDD VSS STOP RSTB stopq tdc_capture

* STOP capture level for the logic, with a matching load on the START capture
xsqp sqb stopq VDD VDD pfet_slvt nf=1 ; 1 fin: least load on stopq
xsqn sqb stopq VSS VSS nfet_slvt nf=1 ; as xsqp
xsqbp SQ sqb VDD VDD pfet_slvt nf=2 ; 2 fins: c_block and one logic input
xsqbn SQ sqb VSS VSS nfet_slvt nf=2 ; as xsqbp
xsdp sdb startq VDD VDD pfet_slvt nf=1 ; dummy of xsqp, keeps both captures equally loaded
xsdn sdb startq VSS VSS nfet_slvt nf=1 ; as xsdp

* X chain
xstagex0 VDD VSS startq xtap0 tdc_stage
xstagex1 VDD VSS xtap0 xtap1 tdc_stage
xstagex2 VDD VSS xtap1 xtap2 tdc_stage
xstagex3 VDD VSS xtap2 xtap3 tdc_stage
xstagex4 VDD VSS xtap3 xtap4 tdc_stage
xstagex5 VDD VSS xtap4 xtap5 tdc_stage
xstagex6 VDD VSS xtap5 xtap6 tdc_stage
xstagex7 VDD VSS xtap6 xtap7 tdc_stage
xstagex8 VDD VSS xtap7 xtap8 tdc_stage
xstagex9 VDD VSS xtap8 xtap9 tdc_stage
xstagex10 VDD VSS xtap9 xtap10 tdc_stage
xstagexend VDD VSS xtap10 xend tdc_stage
xballast0 VDD VSS xtap0 tdc_ballast
xballast1 VDD VSS xtap1 tdc_ballast
xballast2 VDD VSS xtap2 tdc_ballast
xballast3 VDD VSS xtap3 tdc_ballast
xballast4 VDD VSS xtap4 tdc_ballast
xballast5 VDD VSS xtap5 tdc_ballast
xballast6 VDD VSS xtap6 tdc_ballast
xballast7 VDD VSS xtap7 tdc_ballast
xballast8 VDD VSS xtap8 tdc_ballast
xballast9 VDD VSS xtap9 tdc_ballast
xballast10 VDD VSS xtap10 tdc_ballast

* Y chain
xstagey0 VDD VSS stopq ytap0 tdc_stage
xstagey1 VDD VSS ytap0 ytap1 tdc_stage
xstagey2 VDD VSS ytap1 ytap2 tdc_stage
xstagey3 VDD VSS ytap2 ytap3 tdc_stage
xstageyend VDD VSS ytap3 yend tdc_stage

* comparators, Q index 8c + k on X tap c + k and Y tap c
* The Y chain clears before the X chain, so a latch that read 0 flips to 1 for a while
* after RSTB falls. Q must be sampled before the clear.
xcmp0 VDD VSS xtap0 ytap0 Q0 tdc_latch
xcmp1 VDD VSS xtap1 ytap0 Q1 tdc_latch
xcmp2 VDD VSS xtap2 ytap0 Q2 tdc_latch
xcmp3 VDD VSS xtap3 ytap0 Q3 tdc_latch
xcmp4 VDD VSS xtap4 ytap0 Q4 tdc_latch
xcmp5 VDD VSS xtap5 ytap0 Q5 tdc_latch
xcmp6 VDD VSS xtap6 ytap0 Q6 tdc_latch
xcmp7 VDD VSS xtap7 ytap0 Q7 tdc_latch
xcmp8 VDD VSS xtap1 ytap1 Q8 tdc_latch
xcmp9 VDD VSS xtap2 ytap1 Q9 tdc_latch
xcmp10 VDD VSS xtap3 ytap1 Q10 tdc_latch
xcmp11 VDD VSS xtap4 ytap1 Q11 tdc_latch
xcmp12 VDD VSS xtap5 ytap1 Q12 tdc_latch
xcmp13 VDD VSS xtap6 ytap1 Q13 tdc_latch
xcmp14 VDD VSS xtap7 ytap1 Q14 tdc_latch
xcmp15 VDD VSS xtap8 ytap1 Q15 tdc_latch
xcmp16 VDD VSS xtap2 ytap2 Q16 tdc_latch
xcmp17 VDD VSS xtap3 ytap2 Q17 tdc_latch
xcmp18 VDD VSS xtap4 ytap2 Q18 tdc_latch
xcmp19 VDD VSS xtap5 ytap2 Q19 tdc_latch
xcmp20 VDD VSS xtap6 ytap2 Q20 tdc_latch
xcmp21 VDD VSS xtap7 ytap2 Q21 tdc_latch
xcmp22 VDD VSS xtap8 ytap2 Q22 tdc_latch
xcmp23 VDD VSS xtap9 ytap2 Q23 tdc_latch
xcmp24 VDD VSS xtap3 ytap3 Q24 tdc_latch
xcmp25 VDD VSS xtap4 ytap3 Q25 tdc_latch
xcmp26 VDD VSS xtap5 ytap3 Q26 tdc_latch
xcmp27 VDD VSS xtap6 ytap3 Q27 tdc_latch
xcmp28 VDD VSS xtap7 ytap3 Q28 tdc_latch
xcmp29 VDD VSS xtap8 ytap3 Q29 tdc_latch
xcmp30 VDD VSS xtap9 ytap3 Q30 tdc_latch
xcmp31 VDD VSS xtap10 ytap3 Q31 tdc_latch

* dummies
xdummy0_0 VDD VSS xtap0 tdc_dummy
xdummy0_1 VDD VSS xtap0 tdc_dummy
xdummy0_2 VDD VSS xtap0 tdc_dummy
xdummy1_0 VDD VSS xtap1 tdc_dummy
xdummy1_1 VDD VSS xtap1 tdc_dummy
xdummy2_0 VDD VSS xtap2 tdc_dummy
xdummy8_0 VDD VSS xtap8 tdc_dummy
xdummy9_0 VDD VSS xtap9 tdc_dummy
xdummy9_1 VDD VSS xtap9 tdc_dummy
xdummy10_0 VDD VSS xtap10 tdc_dummy
xdummy10_1 VDD VSS xtap10 tdc_dummy
xdummy10_2 VDD VSS xtap10 tdc_dummy

* wire loads
cstartq startq VSS {c_local*wire_scale*c_scale}
cstopq stopq VSS {c_local*wire_scale*c_scale}
csqb sqb VSS {c_local*wire_scale*c_scale}
csdb sdb VSS {c_local*wire_scale*c_scale}
cxtap0 xtap0 VSS {c_local*wire_scale*c_scale}
cxtap1 xtap1 VSS {c_local*wire_scale*c_scale}
cxtap2 xtap2 VSS {c_local*wire_scale*c_scale}
cxtap3 xtap3 VSS {c_local*wire_scale*c_scale}
cxtap4 xtap4 VSS {c_local*wire_scale*c_scale}
cxtap5 xtap5 VSS {c_local*wire_scale*c_scale}
cxtap6 xtap6 VSS {c_local*wire_scale*c_scale}
cxtap7 xtap7 VSS {c_local*wire_scale*c_scale}
cxtap8 xtap8 VSS {c_local*wire_scale*c_scale}
cxtap9 xtap9 VSS {c_local*wire_scale*c_scale}
cxtap10 xtap10 VSS {c_local*wire_scale*c_scale}
cytap0 ytap0 VSS {c_local*wire_scale*c_scale}
cytap1 ytap1 VSS {c_local*wire_scale*c_scale}
cytap2 ytap2 VSS {c_local*wire_scale*c_scale}
cytap3 ytap3 VSS {c_local*wire_scale*c_scale}
cxend xend VSS {c_local*wire_scale*c_scale}
cyend yend VSS {c_local*wire_scale*c_scale}
.ends tdc
