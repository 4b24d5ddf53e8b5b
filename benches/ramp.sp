waktrim ramp, whole ADC
*==============================================================================
* ramp.sp            whole-ADC full-scale ramp, 15 slices running
*==============================================================================
.param vdd=1.2 dvdd=1.2
.param tclk=2n
.param ncycles=128
.param settle=4
.param tail=3
.param vspan=0.85
.param vcm=0.70
.param code=8
.param tstart={settle*tclk}
.param tramp={(settle+ncycles)*tclk}
.param tstop={(settle+ncycles+tail)*tclk}

.include $ROOT/spice/front_end.sp
.include $ROOT/spice/comparator.sp
.include $ROOT/spice/trip_point.sp
.include $ROOT/spice/waktrim.sp
.include $ROOT/benches/host_ibias.sp

* supplies and references
VAVDD avdd 0 {vdd}
VDVDD dvdd_pin 0 {dvdd}
VREFP vrefp 0 0.90
VREFN vrefn 0 0.50
VBSUP bsup 0 {vdd}
XHIB  ibias_src bsup 0 host_ibias
VMIB  ibias_src ibias 0

* static pins, code on twin A, twin B powered down by SEL low
VHI   hi 0 {dvdd}
VLO   lo 0 0
VPD   pd 0 0
VCAL  cal 0 0
VCA0  ca0 0 {dvdd*(code-2*floor(code/2))}
VCA1  ca1 0 {dvdd*(floor(code/2)-2*floor(code/4))}
VCA2  ca2 0 {dvdd*(floor(code/4)-2*floor(code/8))}
VCA3  ca3 0 {dvdd*floor(code/8)}
VCB0  cb0 0 0
VCB1  cb1 0 0
VCB2  cb2 0 0
VCB3  cb3 0 {dvdd}

* clock, 30 ps edges through 50 ohm
VCLK  clks 0 pulse(0 {dvdd} {tclk/2} 30p 30p {tclk/2-30p} {tclk})
RCLK  clks clk 50

* input ramp, 50 ohm per side
* The clock reaches the cores about 0.52 ns after CLK rises (1.52 ns at
* 500 MS/s, 1.02 ns at 1 GS/s). The first core edge sees the top of full
* scale and the next two the bottom. This step marks one sampling edge, from
* which the post script finds the latency to DOUT. It comes at 1.25 periods,
* so the input settles for over 0.75 ns before the marked edge at both rates.
* The flip-flop captures L2 at CK falling 1.5 periods after sampling and DOUT
* follows through the mux. The latency row allows up to 2 periods, so a word
* is valid for at least half of its period.
VINP  vinps 0 pwl(0 {vcm+vspan/4} {1.25*tclk} {vcm+vspan/4} {1.25*tclk+50p} {vcm-vspan/4}
+ {tstart} {vcm-vspan/4} {tramp} {vcm+vspan/4} {tstop} {vcm+vspan/4})
VINM  vinms 0 pwl(0 {vcm-vspan/4} {1.25*tclk} {vcm-vspan/4} {1.25*tclk+50p} {vcm+vspan/4}
+ {tstart} {vcm+vspan/4} {tramp} {vcm-vspan/4} {tstop} {vcm-vspan/4})
RINP  vinps vinp 50
RINM  vinms vinm 50

* macro and output loads
XADC vinp vinm vrefp vrefn clk ibias pd cal
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ ca0 ca1 ca2 ca3 ca0 ca1 ca2 ca3 ca0 ca1 ca2 ca3 ca0 ca1 ca2 ca3 ca0 ca1
+ ca2 ca3 ca0 ca1 ca2 ca3 ca0 ca1 ca2 ca3 ca0 ca1 ca2 ca3 ca0 ca1 ca2 ca3
+ ca0 ca1 ca2 ca3 ca0 ca1 ca2 ca3 ca0 ca1 ca2 ca3 ca0 ca1 ca2 ca3 ca0 ca1
+ ca2 ca3 ca0 ca1 ca2 ca3
+ cb0 cb1 cb2 cb3 cb0 cb1 cb2 cb3 cb0 cb1 cb2 cb3 cb0 cb1 cb2 cb3 cb0 cb1
+ cb2 cb3 cb0 cb1 cb2 cb3 cb0 cb1 cb2 cb3 cb0 cb1 cb2 cb3 cb0 cb1 cb2 cb3
+ cb0 cb1 cb2 cb3 cb0 cb1 cb2 cb3 cb0 cb1 cb2 cb3 cb0 cb1 cb2 cb3 cb0 cb1
+ cb2 cb3 cb0 cb1 cb2 cb3
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 avdd dvdd_pin 0 waktrim
XCL1  d1   0 cparasitic c=10f
XCL2  d2   0 cparasitic c=10f
XCL3  d3   0 cparasitic c=10f
XCL4  d4   0 cparasitic c=10f
XCL5  d5   0 cparasitic c=10f
XCL6  d6   0 cparasitic c=10f
XCL7  d7   0 cparasitic c=10f
XCL8  d8   0 cparasitic c=10f
XCL9  d9   0 cparasitic c=10f
XCL10 d10  0 cparasitic c=10f
XCL11 d11  0 cparasitic c=10f
XCL12 d12  0 cparasitic c=10f
XCL13 d13  0 cparasitic c=10f
XCL14 d14  0 cparasitic c=10f
XCL15 d15  0 cparasitic c=10f

* run constants for the post script
VPTCLK ptclk 0 {tclk}
RPTCLK ptclk 0 1meg
VPSETTLE psettle 0 {settle}
RPSETTLE psettle 0 1meg

* The whole macro runs at reltol 1e-3 with KLU, which halves the CPU time
* of a ramp against 1e-4 with the default solver. The transitions are
* judged to 0.5 LSB, far above the error this leaves.
.options method=gear reltol=1e-3 klu
.tran 20p {tstop} 0 100p
.save v(vinp) v(vinm) v(xadc.xtp8.xa.ck) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
+ v(avdd) v(dvdd_pin) v(vrefp) v(vrefn) v(ibias) v(ptclk) v(psettle)
+ i(vavdd) i(vdvdd) i(vrefp) i(vrefn) i(vmib)

.control
set num_threads=1
run
let vinp = v(vinp)
let vinm = v(vinm)
let ck = v(xadc.xtp8.xa.ck)
let dout1 = v(d1)
let dout2 = v(d2)
let dout3 = v(d3)
let dout4 = v(d4)
let dout5 = v(d5)
let dout6 = v(d6)
let dout7 = v(d7)
let dout8 = v(d8)
let dout9 = v(d9)
let dout10 = v(d10)
let dout11 = v(d11)
let dout12 = v(d12)
let dout13 = v(d13)
let dout14 = v(d14)
let dout15 = v(d15)
let v_avdd = v(avdd)
let i_avdd = -i(vavdd)
let v_dvdd = v(dvdd_pin)
let i_dvdd = -i(vdvdd)
let v_vrefp = v(vrefp)
let i_vrefp = -i(vrefp)
let v_vrefn = v(vrefn)
let i_vrefn = -i(vrefn)
let v_ibias = v(ibias)
let i_ibias = i(vmib)
set wr_singlescale
set wr_vecnames
wrdata ramp.dat vinp vinm ck dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 v_avdd i_avdd v_dvdd i_dvdd v_vrefp i_vrefp v_vrefn i_vrefn v_ibias i_ibias
let tclk = v(ptclk)[0]
let settle = v(psettle)[0]
echo "tclk $&tclk" > ramp.par
echo "settle $&settle" >> ramp.par
rusage totalcputime
.endc
.end
