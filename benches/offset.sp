waktrim offset, one slice at trip 8, threshold by bisection
*==============================================================================
* offset.sp          input-referred offset of one slice by bisection
*==============================================================================
.param vdd=1.2 dvdd=1.2
.param tclk=2n
.param vcm=0.70
.param vdiff=0
.param code=8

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

* code, clock and input
VC0   c0 0 {dvdd*(code-2*floor(code/2))}
VC1   c1 0 {dvdd*(floor(code/2)-2*floor(code/4))}
VC2   c2 0 {dvdd*(floor(code/4)-2*floor(code/8))}
VC3   c3 0 {dvdd*floor(code/8)}
VCAL  cal 0 0
VCLK  clks 0 pulse(0 {dvdd} {tclk/2} 30p 30p {tclk/2-30p} {tclk})
RCLK  clks ck 50
VINP  vinps 0 {vcm+vdiff/2}
VINM  vinms 0 {vcm-vdiff/2}
RINP  vinps vinp 50
RINM  vinms vinm 50

* slice at trip 8
XDUT  vinp vinm t8 t8 ck c0 c1 c2 c3 cal dout vbn vbc vbd vbdc avdd dvdd_pin 0
+     slice_fixture

.options method=gear reltol=1e-4
.save v(xdut.xs.l1p) v(xdut.xs.l1m) v(xdut.xs.outp) v(xdut.xs.outm) v(ptclk)

* run constant for the control block
VPT   ptclk 0 {tclk}
RPT   ptclk 0 1meg
.tran 20p {1.8*tclk}

.control
set num_threads=1
* Scalars that must outlive a reset are kept as shell variables, because
* every run opens a new plot and vectors stay behind in the old one.
set low = -0.04
set high = 0.04
echo "vin decision" > bisect.dat

* The first sampling edge is judged. Its input has been held since the
* operating point, and the first latch holds that decision from CK falling
* at 1.5 periods, so it is read at 1.75 periods and the run stops soon after.

* first bracket end, kept for the repeat check
alterparam vdiff = $low
reset
run
rusage time
let tclk = v(ptclk)[0]
let tread = 1.75 * tclk
let tcore = 0.5 * tclk
set tread = $&tread
set tcore = $&tcore
let core = v(xdut.xs.outp) - v(xdut.xs.outm)
meas tran vfirst find core at=$tcore
set vfirst = $&vfirst
let l1 = v(xdut.xs.l1p) - v(xdut.xs.l1m)
meas tran dlow find l1 at=$tread
let decision = dlow gt 0
echo "$low $&decision" >> bisect.dat

alterparam vdiff = $high
reset
run
rusage time
let l1 = v(xdut.xs.l1p) - v(xdut.xs.l1m)
meas tran dhigh find l1 at=$tread
let decision = dhigh gt 0
echo "$high $&decision" >> bisect.dat

* bisection, 0.6 mV final bracket
repeat 7
  let mid = ($low + $high) / 2
  set mid = $&mid
  alterparam vdiff = $mid
  reset
  run
  rusage time
  let l1 = v(xdut.xs.l1p) - v(xdut.xs.l1m)
  meas tran dmid find l1 at=$tread
  let decision = dmid gt 0
  echo "$mid $&decision" >> bisect.dat
  if decision
    set high = $mid
  else
    set low = $mid
  end
end

* repeat the first point: a reset must not draw new mismatch
alterparam vdiff = -0.04
reset
run
rusage time
let core = v(xdut.xs.outp) - v(xdut.xs.outm)
meas tran vagain find core at=$tcore
let repeat_uv = abs(vagain - $vfirst) * 1e6
echo "repeat_uv = $&repeat_uv"
echo "trip_v 0" > offset.par
.endc
.end
