* behavioural refbuf, dtc and tdc, for closing the settling loop before the transistor blocks

.subckt refbuf VDD VSS REF OUT CKL RSTB
aref [REF] [DREF] refbuf_sense
abuf DREF DOUT refbuf_buffer
ainv DREF DCKL refbuf_invert
aclr DREF DRSTB refbuf_clear
adrv [DOUT DCKL DRSTB] [OUT CKL RSTB] refbuf_drive
.model refbuf_sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model refbuf_buffer d_buffer(rise_delay=20e-12 fall_delay=20e-12)
.model refbuf_invert d_inverter(rise_delay=20e-12 fall_delay=20e-12)
.model refbuf_clear d_buffer(rise_delay=30e-12 fall_delay=350e-12)
.model refbuf_drive dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12 input_load=1e-15)
.ends refbuf

* ramp of 1 V/ns from IN rising, OUT rises where it passes 0.15 V plus 0.5 mV a code
.subckt dtc VDD VSS IN OUT CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
bcode CV VSS V = 512*(V(CODE9)>{vdd/2}) + 256*(V(CODE8)>{vdd/2}) + 128*(V(CODE7)>{vdd/2})
+ + 64*(V(CODE6)>{vdd/2}) + 32*(V(CODE5)>{vdd/2}) + 16*(V(CODE4)>{vdd/2}) + 8*(V(CODE3)>{vdd/2})
+ + 4*(V(CODE2)>{vdd/2}) + 2*(V(CODE1)>{vdd/2}) + (V(CODE0)>{vdd/2})
bramp VSS RAMP I = 1e-6*(0.5 + 0.5*tanh((V(IN) - {vdd/2})/0.01))
+ - 1e-4*V(RAMP)*(0.5 - 0.5*tanh((V(IN) - {vdd/2})/0.01))
cramp RAMP VSS 1e-15
bout OUTI VSS V = {vdd}*(0.5 + 0.5*tanh((V(RAMP) - 0.15 - 0.0005*V(CV))/0.004))
rout OUTI OUT 100
.ends dtc

* Vernier stand-in: latch i samples START delayed by its threshold on the STOP edge
.subckt tdc VDD VSS START STOP RSTB Q31 Q30 Q29 Q28 Q27 Q26 Q25 Q24 Q23 Q22 Q21 Q20 Q19 Q18 Q17 Q16 Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0
asense [START STOP RSTB] [DSTART DSTOP DRSTB] tdc_sense
aclear DRSTB DCLEAR tdc_invert
ad0 DSTART DS0 tdc_delay0
al0 DS0 DSTOP NULL DCLEAR DQ0 NQ0 tdc_latch
ad1 DSTART DS1 tdc_delay4
al1 DS1 DSTOP NULL DCLEAR DQ1 NQ1 tdc_latch
ad2 DSTART DS2 tdc_delay8
al2 DS2 DSTOP NULL DCLEAR DQ2 NQ2 tdc_latch
ad3 DSTART DS3 tdc_delay12
al3 DS3 DSTOP NULL DCLEAR DQ3 NQ3 tdc_latch
ad4 DSTART DS4 tdc_delay16
al4 DS4 DSTOP NULL DCLEAR DQ4 NQ4 tdc_latch
ad5 DSTART DS5 tdc_delay20
al5 DS5 DSTOP NULL DCLEAR DQ5 NQ5 tdc_latch
ad6 DSTART DS6 tdc_delay24
al6 DS6 DSTOP NULL DCLEAR DQ6 NQ6 tdc_latch
ad7 DSTART DS7 tdc_delay28
al7 DS7 DSTOP NULL DCLEAR DQ7 NQ7 tdc_latch
ad8 DSTART DS8 tdc_delay1
al8 DS8 DSTOP NULL DCLEAR DQ8 NQ8 tdc_latch
ad9 DSTART DS9 tdc_delay5
al9 DS9 DSTOP NULL DCLEAR DQ9 NQ9 tdc_latch
ad10 DSTART DS10 tdc_delay9
al10 DS10 DSTOP NULL DCLEAR DQ10 NQ10 tdc_latch
ad11 DSTART DS11 tdc_delay13
al11 DS11 DSTOP NULL DCLEAR DQ11 NQ11 tdc_latch
ad12 DSTART DS12 tdc_delay17
al12 DS12 DSTOP NULL DCLEAR DQ12 NQ12 tdc_latch
ad13 DSTART DS13 tdc_delay21
al13 DS13 DSTOP NULL DCLEAR DQ13 NQ13 tdc_latch
ad14 DSTART DS14 tdc_delay25
al14 DS14 DSTOP NULL DCLEAR DQ14 NQ14 tdc_latch
ad15 DSTART DS15 tdc_delay29
al15 DS15 DSTOP NULL DCLEAR DQ15 NQ15 tdc_latch
ad16 DSTART DS16 tdc_delay2
al16 DS16 DSTOP NULL DCLEAR DQ16 NQ16 tdc_latch
ad17 DSTART DS17 tdc_delay6
al17 DS17 DSTOP NULL DCLEAR DQ17 NQ17 tdc_latch
ad18 DSTART DS18 tdc_delay10
al18 DS18 DSTOP NULL DCLEAR DQ18 NQ18 tdc_latch
ad19 DSTART DS19 tdc_delay14
al19 DS19 DSTOP NULL DCLEAR DQ19 NQ19 tdc_latch
ad20 DSTART DS20 tdc_delay18
al20 DS20 DSTOP NULL DCLEAR DQ20 NQ20 tdc_latch
ad21 DSTART DS21 tdc_delay22
al21 DS21 DSTOP NULL DCLEAR DQ21 NQ21 tdc_latch
ad22 DSTART DS22 tdc_delay26
al22 DS22 DSTOP NULL DCLEAR DQ22 NQ22 tdc_latch
ad23 DSTART DS23 tdc_delay30
al23 DS23 DSTOP NULL DCLEAR DQ23 NQ23 tdc_latch
ad24 DSTART DS24 tdc_delay3
al24 DS24 DSTOP NULL DCLEAR DQ24 NQ24 tdc_latch
ad25 DSTART DS25 tdc_delay7
al25 DS25 DSTOP NULL DCLEAR DQ25 NQ25 tdc_latch
ad26 DSTART DS26 tdc_delay11
al26 DS26 DSTOP NULL DCLEAR DQ26 NQ26 tdc_latch
ad27 DSTART DS27 tdc_delay15
al27 DS27 DSTOP NULL DCLEAR DQ27 NQ27 tdc_latch
ad28 DSTART DS28 tdc_delay19
al28 DS28 DSTOP NULL DCLEAR DQ28 NQ28 tdc_latch
ad29 DSTART DS29 tdc_delay23
al29 DS29 DSTOP NULL DCLEAR DQ29 NQ29 tdc_latch
ad30 DSTART DS30 tdc_delay27
al30 DS30 DSTOP NULL DCLEAR DQ30 NQ30 tdc_latch
ad31 DSTART DS31 tdc_delay31
al31 DS31 DSTOP NULL DCLEAR DQ31 NQ31 tdc_latch
adrive [DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 DQ16 DQ17 DQ18 DQ19 DQ20 DQ21 DQ22 DQ23 DQ24 DQ25 DQ26 DQ27 DQ28 DQ29 DQ30 DQ31] [Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31] tdc_drive
.model tdc_sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model tdc_invert d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model tdc_delay0 d_buffer(rise_delay=1e-12 fall_delay=1e-12)
.model tdc_delay1 d_buffer(rise_delay=4e-12 fall_delay=4e-12)
.model tdc_delay2 d_buffer(rise_delay=7e-12 fall_delay=7e-12)
.model tdc_delay3 d_buffer(rise_delay=1e-11 fall_delay=1e-11)
.model tdc_delay4 d_buffer(rise_delay=1.3e-11 fall_delay=1.3e-11)
.model tdc_delay5 d_buffer(rise_delay=1.6e-11 fall_delay=1.6e-11)
.model tdc_delay6 d_buffer(rise_delay=1.9e-11 fall_delay=1.9e-11)
.model tdc_delay7 d_buffer(rise_delay=2.2e-11 fall_delay=2.2e-11)
.model tdc_delay8 d_buffer(rise_delay=2.5e-11 fall_delay=2.5e-11)
.model tdc_delay9 d_buffer(rise_delay=2.8e-11 fall_delay=2.8e-11)
.model tdc_delay10 d_buffer(rise_delay=3.1e-11 fall_delay=3.1e-11)
.model tdc_delay11 d_buffer(rise_delay=3.4e-11 fall_delay=3.4e-11)
.model tdc_delay12 d_buffer(rise_delay=3.7e-11 fall_delay=3.7e-11)
.model tdc_delay13 d_buffer(rise_delay=4e-11 fall_delay=4e-11)
.model tdc_delay14 d_buffer(rise_delay=4.3e-11 fall_delay=4.3e-11)
.model tdc_delay15 d_buffer(rise_delay=4.6e-11 fall_delay=4.6e-11)
.model tdc_delay16 d_buffer(rise_delay=4.9e-11 fall_delay=4.9e-11)
.model tdc_delay17 d_buffer(rise_delay=5.2e-11 fall_delay=5.2e-11)
.model tdc_delay18 d_buffer(rise_delay=5.5e-11 fall_delay=5.5e-11)
.model tdc_delay19 d_buffer(rise_delay=5.8e-11 fall_delay=5.8e-11)
.model tdc_delay20 d_buffer(rise_delay=6.1e-11 fall_delay=6.1e-11)
.model tdc_delay21 d_buffer(rise_delay=6.4e-11 fall_delay=6.4e-11)
.model tdc_delay22 d_buffer(rise_delay=6.7e-11 fall_delay=6.7e-11)
.model tdc_delay23 d_buffer(rise_delay=7e-11 fall_delay=7e-11)
.model tdc_delay24 d_buffer(rise_delay=7.3e-11 fall_delay=7.3e-11)
.model tdc_delay25 d_buffer(rise_delay=7.6e-11 fall_delay=7.6e-11)
.model tdc_delay26 d_buffer(rise_delay=7.9e-11 fall_delay=7.9e-11)
.model tdc_delay27 d_buffer(rise_delay=8.2e-11 fall_delay=8.2e-11)
.model tdc_delay28 d_buffer(rise_delay=8.5e-11 fall_delay=8.5e-11)
.model tdc_delay29 d_buffer(rise_delay=8.8e-11 fall_delay=8.8e-11)
.model tdc_delay30 d_buffer(rise_delay=9.1e-11 fall_delay=9.1e-11)
.model tdc_delay31 d_buffer(rise_delay=9.4e-11 fall_delay=9.4e-11)
.model tdc_latch d_dff(clk_delay=1e-12 reset_delay=1e-12)
.model tdc_drive dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12 input_load=1e-15)
.ends tdc

