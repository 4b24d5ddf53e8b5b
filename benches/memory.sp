waktrim memory, thresholds after opposite full-scale decisions, trips 1, 8 and 15
*==============================================================================
* memory.sp          decision memory of three slices by bisection
*==============================================================================
* Memory comes from charge the core keeps from its previous decision, which
* is the same in every slice, so the bench runs without mismatch.
.param vdd=1.2 dvdd=1.2
.param tclk=2n
.param tr=50p
.param fs=0.4
.param span=20m
.param vcm=0.70
.param vpos1=-0.35
.param vneg1=-0.35
.param vpos8=0
.param vneg8=0
.param vpos15=0.35
.param vneg15=0.35
.param pre1={fs}
.param pre8={fs}
.param pre15={fs}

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

* code 8 and clock
VC0   c0 0 0
VC1   c1 0 0
VC2   c2 0 0
VC3   c3 0 {dvdd}
VCAL  cal 0 0
VCLK  clks 0 pulse(0 {dvdd} {tclk/2} 30p 30p {tclk/2-30p} {tclk})
RCLK  clks ck 50

* input schedule, sampled at 0.5, 1.5, 2.5 and 3.5 periods
* +FS (pre), vpos, -FS, vneg. Each input moves a quarter period after its sampling
* edge, while the core regenerates with its pairs off.
VIN1P  in1p  0 pwl(0 {vcm+pre1/2} {0.75*tclk} {vcm+pre1/2} {0.75*tclk+tr} {vcm+vpos1/2}
+ {1.75*tclk} {vcm+vpos1/2} {1.75*tclk+tr} {vcm-fs/2} {2.75*tclk} {vcm-fs/2} {2.75*tclk+tr} {vcm+vneg1/2})
VIN1M  in1m  0 pwl(0 {vcm-pre1/2} {0.75*tclk} {vcm-pre1/2} {0.75*tclk+tr} {vcm-vpos1/2}
+ {1.75*tclk} {vcm-vpos1/2} {1.75*tclk+tr} {vcm+fs/2} {2.75*tclk} {vcm+fs/2} {2.75*tclk+tr} {vcm-vneg1/2})
VIN8P  in8p  0 pwl(0 {vcm+pre8/2} {0.75*tclk} {vcm+pre8/2} {0.75*tclk+tr} {vcm+vpos8/2}
+ {1.75*tclk} {vcm+vpos8/2} {1.75*tclk+tr} {vcm-fs/2} {2.75*tclk} {vcm-fs/2} {2.75*tclk+tr} {vcm+vneg8/2})
VIN8M  in8m  0 pwl(0 {vcm-pre8/2} {0.75*tclk} {vcm-pre8/2} {0.75*tclk+tr} {vcm-vpos8/2}
+ {1.75*tclk} {vcm-vpos8/2} {1.75*tclk+tr} {vcm+fs/2} {2.75*tclk} {vcm+fs/2} {2.75*tclk+tr} {vcm-vneg8/2})
VIN15P in15p 0 pwl(0 {vcm+pre15/2} {0.75*tclk} {vcm+pre15/2} {0.75*tclk+tr} {vcm+vpos15/2}
+ {1.75*tclk} {vcm+vpos15/2} {1.75*tclk+tr} {vcm-fs/2} {2.75*tclk} {vcm-fs/2} {2.75*tclk+tr} {vcm+vneg15/2})
VIN15M in15m 0 pwl(0 {vcm-pre15/2} {0.75*tclk} {vcm-pre15/2} {0.75*tclk+tr} {vcm-vpos15/2}
+ {1.75*tclk} {vcm-vpos15/2} {1.75*tclk+tr} {vcm+fs/2} {2.75*tclk} {vcm+fs/2} {2.75*tclk+tr} {vcm-vneg15/2})
RIN1P  in1p  vin1p  50
RIN1M  in1m  vin1m  50
RIN8P  in8p  vin8p  50
RIN8M  in8m  vin8m  50
RIN15P in15p vin15p 50
RIN15M in15m vin15m 50

* slices
XS1   vin1p vin1m t1 t15 ck c0 c1 c2 c3 cal d1 vbn vbc vbd vbdc avdd dvdd_pin 0
+     slice_fixture
XS8   vin8p vin8m t8 t8 ck c0 c1 c2 c3 cal d8 vbn vbc vbd vbdc avdd dvdd_pin 0
+     slice_fixture
XS15  vin15p vin15m t15 t1 ck c0 c1 c2 c3 cal d15 vbn vbc vbd vbdc avdd dvdd_pin 0
+     slice_fixture

* run constants for the control block
VPT   ptclk 0 {tclk}
RPT   ptclk 0 1meg
VPS   pspan 0 {span}
RPS   pspan 0 1meg

* Direct Newton never converges on this operating point, so it goes
* straight to gmin stepping (noopiter).
.options method=gear reltol=1e-4 noopiter
.save v(ptclk) v(pspan) v(dvdd_pin) v(t1) v(t15)
+ v(xs1.xs.l1p) v(xs1.xs.l1m) v(xs8.xs.l1p) v(xs8.xs.l1m)
+ v(xs15.xs.l1p) v(xs15.xs.l1m) v(ck) v(xs8.xs.ck) v(xs8.xs.outp) v(xs8.xs.outm)
+ v(xs1.xs.outp) v(xs1.xs.outm) v(xs15.xs.outp) v(xs15.xs.outm)

* Sample n is held by the first latch from CK falling at n + 1 periods to
* the next CK falling, and read at n + 1.75 periods, late enough for the
* core clock's delay at ss_cold.
.tran 20p {4.8*tclk} 0 100p

.control
set num_threads=1

* first run, every slice at its ideal trip level
run
let tclk = v(ptclk)[0]
let span = v(pspan)[0]
let dvdd = v(dvdd_pin)[0]
let taps = v(t1)[0] - v(t15)[0]
echo "tclk $&tclk" > memory.par
echo "dvdd $&dvdd" >> memory.par
echo "trip_v_1 $&taps" >> memory.par
echo "trip_v_8 0" >> memory.par
let taps = v(t15)[0] - v(t1)[0]
echo "trip_v_15 $&taps" >> memory.par
let t = 1.75 * tclk
set tfirst = $&t
let t = 2.75 * tclk
set tpos = $&t
let t = 3.75 * tclk
set tsecond = $&t
let t = 4.75 * tclk
set tneg = $&t

* brackets, one after each full-scale polarity
let low = -0.35 - span
let high = -0.35 + span
set lowp1 = $&low
set highp1 = $&high
set lown1 = $&low
set highn1 = $&high
let low = -span
let high = span
set lowp8 = $&low
set highp8 = $&high
set lown8 = $&low
set highn8 = $&high
let low = 0.35 - span
let high = 0.35 + span
set lowp15 = $&low
set highp15 = $&high
set lown15 = $&low
set highn15 = $&high
set midp1 = -0.35
set midn1 = -0.35
set midp8 = 0
set midn8 = 0
set midp15 = 0.35
set midn15 = 0.35
echo "vpos lpos vneg lneg lfirst lsecond" > memory_1.dat
echo "vpos lpos vneg lneg lfirst lsecond" > memory_8.dat
echo "vpos lpos vneg lneg lfirst lsecond" > memory_15.dat

* bisection, seven points, 0.31 mV final bracket
set step = 0
repeat 7
  if $step > 0
    alterparam vpos1 = $midp1
    alterparam vneg1 = $midn1
    alterparam vpos8 = $midp8
    alterparam vneg8 = $midn8
    alterparam vpos15 = $midp15
    alterparam vneg15 = $midn15
    reset
    run
  end

  * first latch of each slice at its four samples
  let l1 = v(xs1.xs.l1p) - v(xs1.xs.l1m)
  meas tran first1 find l1 at=$tfirst
  meas tran pos1 find l1 at=$tpos
  meas tran second1 find l1 at=$tsecond
  meas tran neg1 find l1 at=$tneg
  let l1 = v(xs8.xs.l1p) - v(xs8.xs.l1m)
  meas tran first8 find l1 at=$tfirst
  meas tran pos8 find l1 at=$tpos
  meas tran second8 find l1 at=$tsecond
  meas tran neg8 find l1 at=$tneg
  let l1 = v(xs15.xs.l1p) - v(xs15.xs.l1m)
  meas tran first15 find l1 at=$tfirst
  meas tran pos15 find l1 at=$tpos
  meas tran second15 find l1 at=$tsecond
  meas tran neg15 find l1 at=$tneg
  echo "$midp1 $&pos1 $midn1 $&neg1 $&first1 $&second1" >> memory_1.dat
  echo "$midp8 $&pos8 $midn8 $&neg8 $&first8 $&second8" >> memory_8.dat
  echo "$midp15 $&pos15 $midn15 $&neg15 $&first15 $&second15" >> memory_15.dat

  * next inputs
  if pos1 > 0
    set highp1 = $midp1
  else
    set lowp1 = $midp1
  end
  if neg1 > 0
    set highn1 = $midn1
  else
    set lown1 = $midn1
  end
  if pos8 > 0
    set highp8 = $midp8
  else
    set lowp8 = $midp8
  end
  if neg8 > 0
    set highn8 = $midn8
  else
    set lown8 = $midn8
  end
  if pos15 > 0
    set highp15 = $midp15
  else
    set lowp15 = $midp15
  end
  if neg15 > 0
    set highn15 = $midn15
  else
    set lown15 = $midn15
  end
  let mid = ($lowp1 + $highp1) / 2
  set midp1 = $&mid
  let mid = ($lown1 + $highn1) / 2
  set midn1 = $&mid
  let mid = ($lowp8 + $highp8) / 2
  set midp8 = $&mid
  let mid = ($lown8 + $highn8) / 2
  set midn8 = $&mid
  let mid = ($lowp15 + $highp15) / 2
  set midp15 = $&mid
  let mid = ($lown15 + $highn15) / 2
  set midn15 = $&mid
  let next = $step + 1
  set step = $&next
end
rusage totalcputime
.endc
.end
