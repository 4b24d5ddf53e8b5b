waktrim cal_logic, CAL search of trip 1 run by waktrim_ctrl in co-simulation
*==============================================================================
* cal_logic.sp       trip 1 searched and its trim register shifted by the RTL
*==============================================================================
.param vdd=1.2 dvdd=1.2
.param tclk=2n
.param vcm=0.70

* The control clock runs at 500 MHz, four times the system's CTRL_CLK, to
* shorten the transient. Its edges sit 0.1 ns into the low half of the
* sampling clock, so that the host's clock gate switches while the sampling
* clock is low.
.param tctl=2n
.param tctl0=0.1n

.include $ROOT/spice/front_end.sp
.include $ROOT/spice/comparator.sp
.include $ROOT/spice/trip_point.sp
.include $ROOT/benches/bias_fixture.sp

* supplies
VAVDD avdd 0 {vdd}
VDVDD dvdd_pin 0 {dvdd}

* ladder and bias
XREF  t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+     vbn vbc vbd vbdc avdd 0 bias_fixture

* Sampling clock through the macro's root buffer, 30 ps edges through 50 ohm.
* The host stops it once the search is done, while the macro is powered down
* and the register shifts, because each sampling cycle costs as much CPU time
* with the twins powered down as with one running.
VCLK  clkfree 0 pulse(0 {dvdd} {tclk/2} 30p 30p {tclk/2-30p} {tclk})
* The gate is a smooth step, 20 mV wide, because a hard step stopped the
* transient with too small a time step.
BCLK  clks 0 v = v(clkfree) * 0.5 * (1 + tanh((v(clkon) - {dvdd/2}) / 0.02))
RCLK  clks clk 50
XROOT clk dvdd_pin spine spine_b spine_d dvdd_pin 0 clock_buffer drive=4
XWS   spine 0 cparasitic c=12f

* inputs at the common mode, 50 ohm per side
VIN1P in1p 0 {vcm}
VIN1M in1m 0 {vcm}
RIN1P in1p vin1p 50
RIN1M in1m vin1m 50

* ------------------------------------------------------------------ trip point
XT1   vin1p vin1m t1 t15 spine sel1 pd cal a1c0 a1c1 a1c2 a1c3 b1c0 b1c1 b1c2
+     b1c3 d1 vbn vbc vbd vbdc avdd dvdd_pin 0 trip_point
XCL1  d1 0 cparasitic c=10f

* ------------------------------------------------------------------ logic
* waktrim_ctrl and the host that resets, starts and shifts it, in Icarus.
* The outputs take 0.3 ns (clock to output of a standard-cell flip-flop), then
* 100 ps edges through 1 kohm of driver into each pin and its wire. The clock
* and DOUT enter through one threshold at half DVDD, because a clock that
* passes through an unknown level gives Verilog two rising edges. The pins are
* read back through thresholds at 30% and 70% of DVDD, and a level in between
* reads as unknown.
VCTL  ctls 0 pulse(0 {dvdd} {tctl0} 50p 50p {tctl/2-50p} {tctl})
ACTL  [ctls d1] [ctlclk d1_d] logic_edge
AIN   [cal sel1 a1c0 a1c1 a1c2 a1c3 b1c0 b1c1 b1c2 b1c3]
+     [cal_r sel_r a0_r a1_r a2_r a3_r b0_r b1_r b2_r b3_r] logic_level
ACTRL [ctlclk d1_d cal_r sel_r a0_r a1_r a2_r a3_r b0_r b1_r b2_r b3_r]
+     [cal_d sel_d a0_d a1_d a2_d a3_d b0_d b1_d b2_d b3_d pd_d clkon_d] ctrl
AOUT  [cal_d sel_d a0_d a1_d a2_d a3_d b0_d b1_d b2_d b3_d pd_d clkon_d]
+     [cal_o sel_o a0_o a1_o a2_o a3_o b0_o b1_o b2_o b3_o pd_o clkon] logic_out

.model logic_edge  adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd}
+     rise_delay=50p fall_delay=50p
.model logic_level adc_bridge in_low={0.3*dvdd} in_high={0.7*dvdd}
+     rise_delay=50p fall_delay=50p
.model logic_out dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2}
+     t_rise=100p t_fall=100p
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/tb/cal_cosim.vvp"]
+     delay=300p

RDCAL cal_o cal  1k
RDSEL sel_o sel1 1k
RDA0  a0_o  a1c0 1k
RDA1  a1_o  a1c1 1k
RDA2  a2_o  a1c2 1k
RDA3  a3_o  a1c3 1k
RDB0  b0_o  b1c0 1k
RDB1  b1_o  b1c1 1k
RDB2  b2_o  b1c2 1k
RDB3  b3_o  b1c3 1k
RDPD  pd_o  pd   1k
XWCAL cal  0 cparasitic c=20f
XWSEL sel1 0 cparasitic c=10f
XWA0  a1c0 0 cparasitic c=10f
XWA1  a1c1 0 cparasitic c=10f
XWA2  a1c2 0 cparasitic c=10f
XWA3  a1c3 0 cparasitic c=10f
XWB0  b1c0 0 cparasitic c=10f
XWB1  b1c1 0 cparasitic c=10f
XWB2  b1c2 0 cparasitic c=10f
XWB3  b1c3 0 cparasitic c=10f
XWPD  pd   0 cparasitic c=20f

.options method=gear reltol=1e-4 klu
.save v(d1) v(cal) v(sel1) v(pd) v(clk)

.control
set num_threads=1

* Seeded offsets as in the CAL bench, a threshold shift of the VIP device of
* pair A in each core. Twin A lies beyond the trim range and is high at code
* 0, so its search ends after one step, and twin B lies inside it and flips
* near code 3. A twin that never flips would walk all 16 codes, and every
* step costs about 1.5 CPU minutes.
set seed_a = -0.045
set seed_b = -0.020
alter @n.xt1.xa.xfe.xcore_xmai.nsg13_lv_nmos[delvto] = $seed_a
alter @n.xt1.xb.xfe.xcore_xmai.nsg13_lv_nmos[delvto] = $seed_b
let seeded_a = @n.xt1.xa.xfe.xcore_xmai.nsg13_lv_nmos[delvto]
let seeded_b = @n.xt1.xb.xfe.xcore_xmai.nsg13_lv_nmos[delvto]
echo "seed a $&seeded_a" > cal_logic.par
echo "seed b $&seeded_b" >> cal_logic.par

* The search ends near 0.2 us and the shifts take 0.55 us more. The 200 ps
* step limit serves the shifts, while the running clock's edges keep the step
* far shorter during the search.
tran 20p 0.9u 0 200p
rusage all
.endc
.end
