waktrim core resolve, front end alone at trip 8 with its first latch
*==============================================================================
* core_resolve.sp    front end resolve time beyond its own threshold
*==============================================================================
.param vdd=1.2 dvdd=1.2
.param tclk=2n
.param vcm=0.70
.param fs=0.4
.param small=5m
.param span=48m
.param tr=50p
.param tck=0
.param tstop={7*tclk+tck}

* bis = 1 holds the input at the bisection level, bis = 0 runs the schedule
.param bis=1
.param mid=0
.param up=5m
.param down=-5m

.include $ROOT/spice/clock_buffer.sp
.include $ROOT/spice/regen_latch.sp
.include $ROOT/spice/ladder.sp
.include $ROOT/spice/bias.sp
.include $ROOT/benches/bias_fixture.sp

* supplies
VAVDD avdd 0 {vdd}
VDVDD dvdd_pin 0 {dvdd}

* references and bias
* Both reference inputs take tap 8, so they see the ladder's 200 ohm tap
* resistance and its decoupling, as a slice at trip 8 does.
XREF  t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+     vbn vbc vbd vbdc avdd 0 bias_fixture

* code 8, CAL low, slice enabled
VC0   c0  0 0
VC1   c1  0 0
VC2   c2  0 0
VC3   c3  0 {dvdd}
VCAL  cal 0 0
VEN   en  0 {dvdd}

* clock, 50 ohm and 30 ps edges into the slice clock buffer
VCLK  clks 0 pulse(0 {dvdd} {tclk/2} 30p 30p {tclk/2-30p} {tclk})
RCLK  clks ckin 50
XCLK  ckin en ck ckb ckd dvdd_pin 0 clock_buffer

* input schedule, one sample a cycle
* Samples 0 and 1 are -FS, 2 is the small input above threshold, 3 is +FS
* and 4 the small input below threshold. Every level starts at the core's
* CK falling, so the schedule is shifted by tck, the clock insertion delay
* that the first bisection run measures.
VSCHED sched 0 pwl(0 {-fs} {2*tclk+tck} {-fs} {2*tclk+tck+tr} {up}
+ {3*tclk+tck} {up} {3*tclk+tck+tr} {fs} {4*tclk+tck} {fs} {4*tclk+tck+tr} {down})

* inputs, 50 ohm per side
BINP  inp  0 v=vcm + 0.5*(bis*mid + (1-bis)*v(sched))
BINM  inm  0 v=vcm - 0.5*(bis*mid + (1-bis)*v(sched))
RINP  inp  vinp 50
RINM  inm  vinm 50

* front end
XFE   vinp vinm t8 t8 ck ckd c0 c1 c2 c3 cal en outp outm vbn vbc vbd vbdc
+     avdd 0 front_end

* first latch, with the second latch as its load
XL1   outp outm ckb l1p l1m dvdd_pin 0 regen_latch
XL2   l1p l1m ck l2p l2m dvdd_pin 0 regen_latch

* wire loads, as in the comparator slice
XWOP  outp 0 cparasitic c=2f
XWOM  outm 0 cparasitic c=2f
XW1P  l1p  0 cparasitic c=2f
XW1M  l1m  0 cparasitic c=2f
XW2P  l2p  0 cparasitic c=2f
XW2M  l2m  0 cparasitic c=2f

* run constants for the control block
VPT   ptclk 0 {tclk}
RPT   ptclk 0 1meg
VPS   pspan 0 {span}
RPS   pspan 0 1meg
VPM   psmall 0 {small}
RPM   psmall 0 1meg

* Direct Newton never converges on this operating point, so it goes
* straight to gmin stepping (noopiter).
.options method=gear reltol=1e-4 noopiter
.save v(ptclk) v(pspan) v(psmall) v(dvdd_pin) v(ck) v(l1p) v(l1m) v(outp) v(outm)
.tran 20p {tstop}

.control
set num_threads=1

* run constants
op
let tclk = v(ptclk)
let span = v(pspan)
let small = v(psmall)
let dvdd = v(dvdd_pin)
let t = 1.8 * tclk
set tbisect = $&t
let t = 0.5 * tclk
set half = $&t
let t = 0.5 * dvdd
set mid_ck = $&t
set small = $&small
set dvdd = $&dvdd
set tclk = $&tclk
echo "tclk $tclk" > core_resolve.par
echo "dvdd $dvdd" >> core_resolve.par
echo "small $small" >> core_resolve.par

* bracket
let low = -span
let high = span
set low = $&low
set high = $&high
set mid = 0
echo "vin l1" > bisect.dat

* Threshold by the first decision, eight points to a 0.375 mV bracket. The
* first latch is read at the next CK rising at the core, where the second
* latch takes it.
set step = 0
repeat 8
  alterparam mid = $mid
  reset
  tran 20p $tbisect 0 100p

  * insertion delay of the core clock, from the first run
  if $step = 0
    meas tran tedge when v(ck)=$mid_ck rise=1
    let tck = tedge - $half
    set tck = $&tck
    let t = tedge + $tclk
    set tread = $&t
  end

  let l1 = v(l1p) - v(l1m)
  meas tran dec find l1 at=$tread
  echo "$mid $&dec" >> bisect.dat
  if dec > 0
    set high = $mid
  else
    set low = $mid
  end
  let next = ($low + $high) / 2
  set mid = $&next
  let next = $step + 1
  set step = $&next
end

* Small inputs are taken from the bracket end on their own side, so the
* overdrive is 5 mV or a little less, never more.
let level = $low + $small
set up = $&level
let level = $high - $small
set down = $&level
echo "up $up" >> core_resolve.par
echo "down $down" >> core_resolve.par
echo "tck $tck" >> core_resolve.par

* schedule
alterparam bis = 0
alterparam tck = $tck
alterparam up = $up
alterparam down = $down
reset
run
set wr_singlescale
set wr_vecnames
let ck = v(ck)
let l1p = v(l1p)
let l1m = v(l1m)
let outp = v(outp)
let outm = v(outm)
wrdata core_resolve.dat ck l1p l1m outp outm
echo "tclk $tclk" > samples.par
echo "sample 2 1 small" >> samples.par
echo "sample 4 0 small" >> samples.par
rusage totalcputime
.endc
.end
