waktrim cal_sine, CAL decisions of one slice with static and moving inputs
*==============================================================================
* cal_sine.sp        CAL search and decisions under a full-scale sine
*==============================================================================
.param vdd=1.2 dvdd=1.2
.param tclk=2n
.param vcm=0.70
.param fin=100.2meg
.param vpk=0.4
.param search=1
.param code=0
.param tcode=1.2n

.include $ROOT/spice/front_end.sp
.include $ROOT/spice/comparator.sp
.include $ROOT/benches/slice_fixture.sp
.include $ROOT/benches/bias_fixture.sp

* supplies
VAVDD avdd 0 {vdd}
VDVDD dvdd_pin 0 {dvdd}

* references and bias
XREF  t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+     vbn vbc vbd vbdc avdd 0 bias_fixture

* clock, 30 ps edges through 50 ohm
VCLK  clks 0 pulse(0 {dvdd} {tclk/2} 30p 30p {tclk/2-30p} {tclk})
RCLK  clks ck 50

* ------------------------------------------------------------------ codes
* Both slices share the code pins. With search = 1 the code steps from 0 to
* 15 as in the CAL bench (one code every two sampling edges, changed 1.2 ns
* after the bench clock falls, the second edge judged). With search = 0 the
* pins hold the code parameter.
.param ta={3*tclk+tcode}
VC0   c0 0 pulse({dvdd*(1-search)*(code-2*floor(code/2))} {dvdd*search+dvdd*(1-search)*(code-2*floor(code/2))} {ta} 100p 100p {2*tclk-100p} {4*tclk})
VC1   c1 0 pulse({dvdd*(1-search)*(floor(code/2)-2*floor(code/4))} {dvdd*search+dvdd*(1-search)*(floor(code/2)-2*floor(code/4))} {ta+2*tclk} 100p 100p {4*tclk-100p} {8*tclk})
VC2   c2 0 pulse({dvdd*(1-search)*(floor(code/4)-2*floor(code/8))} {dvdd*search+dvdd*(1-search)*(floor(code/4)-2*floor(code/8))} {ta+6*tclk} 100p 100p {8*tclk-100p} {16*tclk})
VC3   c3 0 pulse({dvdd*(1-search)*floor(code/8)} {dvdd*search+dvdd*(1-search)*floor(code/8)} {ta+14*tclk} 100p 100p {16*tclk-100p} {32*tclk})
VCAL  cal 0 {dvdd}

* ------------------------------------------------------------------ inputs
* quiet slice at the common mode, moving slice under a full-scale sine
* (vpk is the differential peak), 50 ohm per side
VQP   inqp 0 {vcm}
VQM   inqm 0 {vcm}
VMP   inmp 0 sin({vcm} {vpk/2} {fin} 0 0 0)
VMM   inmm 0 sin({vcm} {vpk/2} {fin} 0 0 180)
RQP   inqp vqp 50
RQM   inqm vqm 50
RMP   inmp vmp 50
RMM   inmm vmm 50

* ------------------------------------------------------------------ slices
* trip 8 taps behind the open series switches
XQ    vqp vqm t8 t8 ck c0 c1 c2 c3 cal dq vbn vbc vbd vbdc avdd dvdd_pin 0
+     slice_fixture
XM    vmp vmm t8 t8 ck c0 c1 c2 c3 cal dm vbn vbc vbd vbdc avdd dvdd_pin 0
+     slice_fixture

* run constants for the control block
VPT   ptclk 0 {tclk}
RPT   ptclk 0 1meg
VPV   pdvdd 0 {dvdd}
RPV   pdvdd 0 1meg
VPF   pfin  0 {fin}
RPF   pfin  0 1meg
VPA   pvpk  0 {vpk}
RPA   pvpk  0 1meg

.options method=gear reltol=1e-4 klu
.save v(dq) v(dm) v(xq.xs.ck) v(xm.xs.ck) v(vqp) v(vqm) v(vmp) v(vmm)
+ v(xq.xs.xfe.vrp) v(xq.xs.xfe.vrm) v(xm.xs.xfe.vrp) v(xm.xs.xfe.vrm)
+ v(ptclk) v(pdvdd) v(pfin) v(pvpk)

.control
set num_threads=1

* ------------------------------------------------------------------ search
* DOUT of the judged edge is read 2.25 periods after it, as in the CAL bench.
echo "slice code decision" > cal_sine_search.dat
tran 20p 71n
let tclk = v(ptclk)[0]
let half = v(pdvdd)[0] / 2
set tclk = $&tclk
set half = $&half
meas tran tfirstq when v(xq.xs.ck)=$&half rise=1
meas tran tfirstm when v(xm.xs.ck)=$&half rise=1
let foundq = 16
let foundm = 16
let step = 0
while step < 16
  let tread = tfirstq + (2 + 2 * step + 2.25) * tclk
  meas tran doutq find v(dq) at=$&tread
  let tread = tfirstm + (2 + 2 * step + 2.25) * tclk
  meas tran doutm find v(dm) at=$&tread
  let highq = doutq gt half
  let highm = doutm gt half
  echo "quiet $&step $&highq" >> cal_sine_search.dat
  echo "sine $&step $&highm" >> cal_sine_search.dat
  let foundq = foundq - (foundq eq 16) * highq * (16 - step)
  let foundm = foundm - (foundm eq 16) * highm * (16 - step)
  let step = step + 1
end
let foundq = foundq - (foundq eq 0)
let foundm = foundm - (foundm eq 0)
echo "quiet_code = $&foundq"
echo "sine_code = $&foundm"
set foundq = $&foundq

* ------------------------------------------------------------------ fixed code
* Both slices hold the quiet slice's flip code for 40 sampling edges. At
* each CK rising at the core the reference gates are read against their own
* inputs, and the decision of that edge from DOUT 2.25 periods later. The
* lags of the moving slice are fitted to the slopes of its sine sources at
* the same instants, which gives the time constant of a first-order lag. The
* source slope is taken because the derivative of the input pin carries the
* clock kick at exactly these instants.
let inrange = ($foundq ge 1) and ($foundq le 15)
if inrange
  alterparam search = 0
  alterparam code = $foundq
  reset
  tran 20p 85n
  echo "slice edge time lag_p lag_m slope_p slope_m decision" > cal_sine_edges.dat
  let lagq = 0
  let lagm = 0
  let diffq = 0
  let diffm = 0
  let highq = 0
  let highm = 0
  let differ = 0
  let dpq = v(xq.xs.xfe.vrp) - v(vqp)
  let dmq = v(xq.xs.xfe.vrm) - v(vqm)
  let dpm = v(xm.xs.xfe.vrp) - v(vmp)
  let dmm = v(xm.xs.xfe.vrm) - v(vmm)
  let fin = v(pfin)[0]
  let swing = 0.5 * v(pvpk)[0] * 2 * pi * fin
  let lagslope = 0
  let slopesq = 0
  set edge = 1
  while $edge <= 40
    meas tran tq when v(xq.xs.ck)=$half rise=$edge
    meas tran tm when v(xm.xs.ck)=$half rise=$edge
    meas tran pq find dpq at=$&tq
    meas tran mq find dmq at=$&tq
    meas tran pm find dpm at=$&tm
    meas tran mm find dmm at=$&tm
    let sp = swing * cos(2 * pi * fin * tm)
    let sm = -sp
    let tread = tq + 2.25 * $tclk
    meas tran doutq find v(dq) at=$&tread
    let tread = tm + 2.25 * $tclk
    meas tran doutm find v(dm) at=$&tread
    let decq = doutq gt $half
    let decm = doutm gt $half
    echo "quiet $edge $&tq $&pq $&mq 0 0 $&decq" >> cal_sine_edges.dat
    echo "sine $edge $&tm $&pm $&mm $&sp $&sm $&decm" >> cal_sine_edges.dat
    let lagslope = lagslope + pm * sp + mm * sm
    let slopesq = slopesq + sp * sp + sm * sm

    * largest lag of either gate, and the error the core sees (lag_m - lag_p)
    let worst = abs(pq) + (abs(mq) - abs(pq)) * (abs(mq) gt abs(pq))
    let lagq = lagq + (worst - lagq) * (worst gt lagq)
    let worst = abs(pm) + (abs(mm) - abs(pm)) * (abs(mm) gt abs(pm))
    let lagm = lagm + (worst - lagm) * (worst gt lagm)
    let worst = abs(mq - pq)
    let diffq = diffq + (worst - diffq) * (worst gt diffq)
    let worst = abs(mm - pm)
    let diffm = diffm + (worst - diffm) * (worst gt diffm)

    let highq = highq + decq
    let highm = highm + decm
    let differ = differ + (decq ne decm)
    let edge = $edge + 1
    set edge = $&edge
  end
  let lagq = 1000 * lagq
  let lagm = 1000 * lagm
  let diffq = 1000 * diffq
  let diffm = 1000 * diffm
  let highq = highq / 40
  let highm = highm / 40
  let differ = differ / 40
  let tau = -1e12 * lagslope / slopesq
  echo "fixed_code = $foundq"
  echo "quiet_lag_mv = $&lagq"
  echo "sine_lag_mv = $&lagm"
  echo "quiet_core_error_mv = $&diffq"
  echo "sine_core_error_mv = $&diffm"
  echo "quiet_high_share = $&highq"
  echo "sine_high_share = $&highm"
  echo "differing_share = $&differ"
  echo "sine_tau_ps = $&tau"
else
  echo "error: the quiet slice found no flip code in 1 to 15, so no fixed-code run"
end
rusage all
.endc
.end
