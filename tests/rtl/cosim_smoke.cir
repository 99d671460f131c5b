* rxpll_cosim in d_cosim with Icarus, a few reference cycles

* Bridges and the co-simulation, every delay and load explicit
* in_low equals in_high so a slow edge never passes an unknown state to Icarus,
* where 0-x-1 would count as two rising edges.
.model to_digital adc_bridge in_low=0.35 in_high=0.35 rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high=0.7 out_undef=0.35 input_load=1f t_rise=10p t_fall=10p
.model logic_core d_cosim simulation="ivlng" delay=10p sim_args=["rxpll_cosim.vvp"]

* Stimulus: reset until 5 ns, CKL rising at 2 ns in every 4 ns, STOP 0.3 ns after each REF
* edge but the one at 20 ns, SQ high, q with 20 ones in threshold order until 28 ns and 12 after
vhi hi 0 0.7
vlo lo 0 0
vrst rst_n 0 pwl(0 0 5n 0 5.02n 0.7)
vckl ckl 0 pulse(0 0.7 2n 20p 20p 1.98n 4n)
vstop stop 0 pwl(0 0 0.3n 0 0.32n 0.7 1.3n 0.7 1.32n 0
+ 4.3n 0 4.32n 0.7 5.3n 0.7 5.32n 0 8.3n 0 8.32n 0.7 9.3n 0.7 9.32n 0
+ 12.3n 0 12.32n 0.7 13.3n 0.7 13.32n 0 16.3n 0 16.32n 0.7 17.3n 0.7 17.32n 0
+ 24.3n 0 24.32n 0.7 25.3n 0.7 25.32n 0 28.3n 0 28.32n 0.7 29.3n 0.7 29.32n 0
+ 32.3n 0 32.32n 0.7 33.3n 0.7 33.32n 0 36.3n 0 36.32n 0.7 37.3n 0.7 37.32n 0)
vqstep qstep 0 pwl(0 0.7 28n 0.7 28.02n 0)

* Inputs {rst_n, ckl, stop, sq, q[31:0]}
ain [rst_n ckl stop hi lo lo lo qstep qstep hi hi hi lo lo lo qstep qstep hi hi hi
+ lo lo lo qstep qstep hi hi hi lo lo lo qstep qstep hi hi hi]
+ [d_rst d_ckl d_stop d_sq d_q31 d_q30 d_q29 d_q28 d_q27 d_q26 d_q25 d_q24 d_q23 d_q22 d_q21
+ d_q20 d_q19 d_q18 d_q17 d_q16 d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6
+ d_q5 d_q4 d_q3 d_q2 d_q1 d_q0] to_digital

* Outputs {p, dtc_code, fine, band, error, stop_missing, bypass, enb, lock}
alogic [d_rst d_ckl d_stop d_sq d_q31 d_q30 d_q29 d_q28 d_q27 d_q26 d_q25 d_q24 d_q23 d_q22
+ d_q21 d_q20 d_q19 d_q18 d_q17 d_q16 d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7
+ d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0]
+ [d_p2 d_p1 d_p0 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_b4 d_b3 d_b2 d_b1 d_b0
+ d_e5 d_e4 d_e3 d_e2 d_e1 d_e0 d_miss d_byp d_enb d_lock] logic_core

aout [d_p2 d_p1 d_p0 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_b4 d_b3 d_b2 d_b1 d_b0
+ d_e5 d_e4 d_e3 d_e2 d_e1 d_e0 d_miss d_byp d_enb d_lock]
+ [p2 p1 p0 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 f7 f6 f5 f4 f3 f2 f1 f0 b4 b3 b2 b1 b0
+ e5 e4 e3 e2 e1 e0 miss byp enb lock] to_analog

* Bus values for the checks
bp pbus 0 v=(4*v(p2)+2*v(p1)+v(p0))/0.7
bc cbus 0 v=(512*v(c9)+256*v(c8)+128*v(c7)+64*v(c6)+32*v(c5)+16*v(c4)+8*v(c3)+4*v(c2)+2*v(c1)+v(c0))/0.7
bf fbus 0 v=(128*v(f7)+64*v(f6)+32*v(f5)+16*v(f4)+8*v(f3)+4*v(f2)+2*v(f1)+v(f0))/0.7
bb bbus 0 v=(16*v(b4)+8*v(b3)+4*v(b2)+2*v(b1)+v(b0))/0.7
be ebus 0 v=(-32*v(e5)+16*v(e4)+8*v(e3)+4*v(e2)+2*v(e1)+v(e0))/0.7
bm mbus 0 v=v(miss)/0.7

.control
tran 1p 38n

* Each cycle is read 0.1 ns before the next CKL edge.
meas tran p_reset find v(pbus) at=9.9n
meas tran c_reset find v(cbus) at=9.9n
meas tran f_reset find v(fbus) at=9.9n
meas tran b_reset find v(bbus) at=9.9n
meas tran e_reset find v(ebus) at=9.9n
meas tran p_14 find v(pbus) at=17.9n
meas tran p_18 find v(pbus) at=21.9n
meas tran p_22 find v(pbus) at=25.9n
meas tran c_14 find v(cbus) at=17.9n
meas tran c_18 find v(cbus) at=21.9n
meas tran c_22 find v(cbus) at=25.9n
meas tran e_14 find v(ebus) at=17.9n
meas tran e_18 find v(ebus) at=21.9n
meas tran e_34 find v(ebus) at=37.9n
meas tran byp_30 find v(byp) at=33.9n
meas tran enb_30 find v(enb) at=33.9n
meas tran f_14 find v(fbus) at=17.9n
meas tran f_30 find v(fbus) at=33.9n
meas tran m_22 find v(mbus) at=25.9n
meas tran m_26 find v(mbus) at=29.9n
meas tran m_30 find v(mbus) at=33.9n
meas tran ckl_18 when v(ckl)=0.35 rise=5
meas tran p0_18 when v(p0)=0.35 rise=1
let delay_ps = (p0_18 - ckl_18) * 1e12
print delay_ps

let failures = 0
if abs(p_reset - 2) > 0.01
  echo "FAIL p during reset" $&p_reset
  let failures = failures + 1
end
if abs(c_reset - 700) > 0.01
  echo "FAIL dtc_code during reset" $&c_reset
  let failures = failures + 1
end
if abs(f_reset - 128) > 0.01
  echo "FAIL fine during reset" $&f_reset
  let failures = failures + 1
end
if abs(b_reset - 16) > 0.01
  echo "FAIL band during reset" $&b_reset
  let failures = failures + 1
end
if abs(e_reset) > 0.01
  echo "FAIL error during reset" $&e_reset
  let failures = failures + 1
end
if abs(p_14 - 2) + abs(p_18 - 3) + abs(p_22 - 2) > 0.01
  echo "FAIL p sequence" $&p_14 $&p_18 $&p_22
  let failures = failures + 1
end
if abs(c_14 - 350) + abs(c_18 - 700) + abs(c_22 - 350) > 0.01
  echo "FAIL dtc_code sequence" $&c_14 $&c_18 $&c_22
  let failures = failures + 1
end
if abs(e_14) + abs(e_18 - 4) + abs(e_34 + 4) > 0.01
  echo "FAIL error" $&e_14 $&e_18 $&e_34
  let failures = failures + 1
end
if abs(byp_30) + abs(enb_30) > 0.01
  echo "FAIL bypass or enb high while tracking" $&byp_30 $&enb_30
  let failures = failures + 1
end
if abs(f_14 - 128) > 0.01
  echo "FAIL fine before the first error" $&f_14
  let failures = failures + 1
end
if f_30 < 126.99 or f_30 > 131.01
  echo "FAIL fine out of range" $&f_30
  let failures = failures + 1
end
if abs(m_22) + abs(m_26 - 1) + abs(m_30) > 0.01
  echo "FAIL stop_missing" $&m_22 $&m_26 $&m_30
  let failures = failures + 1
end
if delay_ps < 15 or delay_ps > 45
  echo "FAIL output delay after CKL" $&delay_ps
  let failures = failures + 1
end
if failures = 0
  echo "COSIM PASS"
else
  echo "COSIM FAIL" $&failures
end
.endc
.end
