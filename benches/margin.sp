waktrim front end headroom margins
*==============================================================================
* margin.sp    Vds - Vdsat of the front end at the sampling instant
*==============================================================================
* Every signal-path device must keep Vds - Vdsat of 30 mV or more (row
* headroom) at the sampling instant, 20 ps before CK rises at the core. A device
* nearer its edge loses output resistance, so the pair gain, the tail current
* and the DAC current then move with the trip point and the common mode, and
* that error is not seen by the trim search in CAL mode. The PSP output vsat is
* Vds - Vdsat. A device is counted only while it carries 1 uA or more, because
* the far side of a pair is off at full scale. The cross-coupled pair is judged
* after the edge, once it carries half the tail current, and only with the input
* at the trip point: a full-scale input has decided it by then, and its low
* side is meant to be in triode.
*
* least_margin_mv is judged over the full-scale cases and trip_margin_mv over
* the cases with the input at the trip point, each with its own trip, common
* mode, case and device printed beside it.
*
* Device index printed with least_margin_device and trip_margin_device:
*    1 XMAI   2 XMAR   3 XMBI   4 XMBR   (pairs)
*    5 XMCM   6 XMCP                     (cascodes)
*    7 XMTA   8 XMTB                     (tails)
*    9 XMU0  10 XMU1  11 XMU2  12 XMU3   (DAC sinks)
*   13 XMOP  14 XMOM                     (DAC cascodes)
*   15 XMXP  16 XMXM                     (cross-coupled pair)
* Input case printed with least_margin_case: 0 at the trip point (10 mV above),
* 1 full scale positive, 2 full scale negative.
*
* In regeneration the pairs are off, so each cascode must carry no more than
* its DAC share. cascode_draw_ua is the worst current that the cascode on the
* high output takes beyond the DAC cascode feeding the same pair drain, 20 ps
* before CK falls at the core.

.include $ROOT/benches/host_ibias.sp

.param vdd=1.2 dvdd=1.2
.param trip=8 vcm=0.70 vin=10m code=8
.param tapp={0.5+0.025*trip} tapm={0.5+0.025*(16-trip)}

*------------------------------------------------------------------------------
* supplies and bias
*------------------------------------------------------------------------------
VAVDD   avdd  0     {vdd}
VDVDD   dvdd  0     {dvdd}
VREFP   vrefp 0     0.90
VREFN   vrefn 0     0.50
XHIB    ibias avdd  0     host_ibias
VPD     pd    0     0
XBIAS   ibias pd vrefp vrefn vbn vbc vbd vbdc avdd 0 bias

* bias line wires
XWN     vbn   0     cparasitic c=200f
XWC     vbc   0     cparasitic c=200f
XWD     vbd   0     cparasitic c=200f
XWDC    vbdc  0     cparasitic c=200f

* gates of the other 29 slices (cgg at tt times 29)
XLN     vbn   0     cparasitic c=6.8p
XLC     vbc   0     cparasitic c=6.2p
XLD     vbd   0     cparasitic c=11.2p
XLDC    vbdc  0     cparasitic c=1.25p

*------------------------------------------------------------------------------
* inputs through 50 ohm, references through the tap resistance
*------------------------------------------------------------------------------
* The ladder stays at its nominal taps and the input common mode moves.
VINP    inps  0     {vcm+vin/2}
VINM    inms  0     {vcm-vin/2}
RINP    inps  vip   50
RINM    inms  vim   50
VTAPP   taps  0     {tapp}
VTAPM   tams  0     {tapm}
RTAPP   taps  vrpi  200
RTAPM   tams  vrmi  200

* 1 uA through each series switch to read its on-resistance
ITESTP  0     vrp   1u
ITESTM  0     vrm   1u

*------------------------------------------------------------------------------
* clocks, CK rises near 1 ns, CKD falls 125 ps after CK
*------------------------------------------------------------------------------
VCKS    cks   0     pulse(0 {dvdd} 0.97n 30p 30p 0.97n 2.5n)
VCDS    cds   0     pulse(0 {dvdd} 0.97n 30p 30p 1.095n 2.5n)
XCK1P   ck1   cks   dvdd  dvdd sg13_lv_pmos w=2u l=0.13u
XCK1N   ck1   cks   0     0    sg13_lv_nmos w=1u l=0.13u
XCK2P   ck    ck1   dvdd  dvdd sg13_lv_pmos w=6u l=0.13u
XCK2N   ck    ck1   0     0    sg13_lv_nmos w=3u l=0.13u
XCK3P   ckb   ck    dvdd  dvdd sg13_lv_pmos w=4u l=0.13u
XCK3N   ckb   ck    0     0    sg13_lv_nmos w=2u l=0.13u
XCD1P   cd1   cds   dvdd  dvdd sg13_lv_pmos w=2u l=0.13u
XCD1N   cd1   cds   0     0    sg13_lv_nmos w=1u l=0.13u
XCD2P   ckd   cd1   dvdd  dvdd sg13_lv_pmos w=6u l=0.13u
XCD2N   ckd   cd1   0     0    sg13_lv_nmos w=3u l=0.13u

*------------------------------------------------------------------------------
* static controls
*------------------------------------------------------------------------------
VC0     c0    0     {vdd*(code-2*floor(code/2))}
VC1     c1    0     {vdd*(floor(code/2)-2*floor(code/4))}
VC2     c2    0     {vdd*(floor(code/4)-2*floor(code/8))}
VC3     c3    0     {vdd*floor(code/8)}
VCAL    cal   0     0
VEN     en    0     {vdd}

*------------------------------------------------------------------------------
* front end and its L1 load
*------------------------------------------------------------------------------
XDAC    c0 c1 c2 c3 vrpi vrmi vrp vrm vip vim cal en dacp dacm vbd vbdc avdd 0
+       trim_dac
XCORE   vip vim vrp vrm ck ckd outp outm dacp dacm vbn vbc en avdd 0 preamp_latch
XL1     outp outm ckb l1p l1m dvdd 0 regen_latch
XWOP    outp  0     cparasitic c=2f
XWOM    outm  0     cparasitic c=2f

.control
set num_threads=1

* worst values start beyond any real reading, so a missed case fails
let least = 1e3
let where_trip = 0
let where_cm = 0
let where_case = -1
let where_device = 0
let trip_least = 1e3
let trip_where_trip = 0
let trip_where_cm = 0
let trip_where_case = -1
let trip_where_device = 0
let ron_worst = -1e12
let draw_worst = -1e12
let failed = 0
let pair_least = 1e3
let cascode_least = 1e3
let tail_least = 1e3
let sink_least = 1e3
let dac_cascode_least = 1e3
let latch_least = 1e3
let counted = 0

foreach tripnum 1 8 15
  foreach cm 0.675 0.700 0.725
    let casenum = 0
    foreach fullscale 0 0.4 -0.4
      let vinval = 0.05 * ($tripnum - 8) + 0.01
      if casenum > 0
        let vinval = $fullscale
      end
      alterparam trip = $tripnum
      alterparam vcm = $cm
      alterparam vin = $&vinval
      reset

      * device probes are tied to the loaded circuit, so they follow every reset
      save v(dvdd) v(ck) v(outp) v(outm) v(vrp) v(vrpi) v(vrm) v(vrmi)
      foreach dev xcore.xmai xcore.xmar xcore.xmbi xcore.xmbr xcore.xmcm xcore.xmcp xcore.xmta xcore.xmtb xdac.xmu0 xdac.xmu1 xdac.xmu2 xdac.xmu3 xdac.xmop xdac.xmom xcore.xmxp xcore.xmxm
        save @n.{$dev}.nsg13_lv_nmos[vsat] @n.{$dev}.nsg13_lv_nmos[ids]
      end
      tran 2p 2.2n
      rusage time

      * uniform 2 ps grid, so a sample index is half a time in ps
      linearize

      * sampling instant and regeneration instant from CK at the core
      * CK is counted below and above half swing on the 2 ps grid, which
      * gives each crossing as long as CK crosses once in its window.
      let half = v(dvdd)[0] / 2
      let below = v(ck)[250,750] lt half
      let above = v(ck)[750,1095] gt half
      let irise = 250 + mean(below) * length(below)
      let ifall = 750 + mean(above) * length(above)
      if v(ck)[250] > half | v(ck)[750] < half | v(ck)[1095] > half
        let failed = failed + 1
        let least = -1e3
        let trip_least = -1e3
      else
        let isample = irise - 10
        let iregen = ifall - 10

        * cross-coupled pair once it carries half the tail current
        let cross = @n.xcore.xmxp.nsg13_lv_nmos[ids] + @n.xcore.xmxm.nsg13_lv_nmos[ids]
        let starved = cross[irise,irise+200] lt 150u
        let iafter = irise + mean(starved) * length(starved)
        if cross[irise+200] < 150u
          let failed = failed + 1
          let least = -1e3
          let trip_least = -1e3
        end
        let caseleast = 1e3
        let index = 0
        foreach dev xcore.xmai xcore.xmar xcore.xmbi xcore.xmbr xcore.xmcm xcore.xmcp xcore.xmta xcore.xmtb xdac.xmu0 xdac.xmu1 xdac.xmu2 xdac.xmu3 xdac.xmop xdac.xmom xcore.xmxp xcore.xmxm
          let index = index + 1
          let at = isample
          let judged = 1
          if index >= 15
            let at = iafter
            let judged = casenum eq 0
          end
          let mval = @n.{$dev}.nsg13_lv_nmos[vsat][at]
          let ival = @n.{$dev}.nsg13_lv_nmos[ids][at]
          if abs(ival) >= 1e-6 & judged
            let counted = counted + 1
            if index <= 4
              let pair_least = min(pair_least, mval)
            end
            if index = 5 | index = 6
              let cascode_least = min(cascode_least, mval)
            end
            if index = 7 | index = 8
              let tail_least = min(tail_least, mval)
            end
            if index >= 9 & index <= 12
              let sink_least = min(sink_least, mval)
            end
            if index = 13 | index = 14
              let dac_cascode_least = min(dac_cascode_least, mval)
            end
            if index >= 15
              let latch_least = min(latch_least, mval)
            end
            if mval < caseleast
              let caseleast = mval
            end
            if casenum > 0 & mval < least
              let least = mval
              let where_trip = $tripnum
              let where_cm = $cm*1000
              let where_case = casenum
              let where_device = index
            end
            if casenum = 0 & mval < trip_least
              let trip_least = mval
              let trip_where_trip = $tripnum
              let trip_where_cm = $cm*1000
              let trip_where_case = casenum
              let trip_where_device = index
            end
          end
        end

        * a case with no device above 1 uA was not judged
        if caseleast > 1e2
          let failed = failed + 1
          let least = -1e3
          let trip_least = -1e3
        end
        let caseleast_mv = caseleast*1000
        let cm_mv = $cm*1000
        echo "margin_t{$tripnum}_cm{$&cm_mv}_case{$&casenum}_mv = $&caseleast_mv"

        * cascode on the high output against its DAC share
        if v(outp)[iregen] > v(outm)[iregen]
          let draw = @n.xcore.xmcp.nsg13_lv_nmos[ids][iregen] - @n.xdac.xmom.nsg13_lv_nmos[ids][iregen]
        else
          let draw = @n.xcore.xmcm.nsg13_lv_nmos[ids][iregen] - @n.xdac.xmop.nsg13_lv_nmos[ids][iregen]
        end
        let draw_worst = max(draw_worst, draw)

        * switch resistance with the input at the trip point, 200 ps before the
        * sampling instant: the clock edge already drives kick current through
        * the switch 20 ps before it, which read 2 kohm at ss_cold for 0.5 kohm
        if casenum = 0
          let iquiet = isample - 100
          let ronp = (v(vrp)[iquiet] - v(vrpi)[iquiet])/1u
          let ronm = (v(vrm)[iquiet] - v(vrmi)[iquiet])/1u
          let ron_worst = max(ron_worst, max(ronp, ronm))
        end
      end
      let casenum = casenum + 1
      destroy all
    end
  end
end

let least_mv = least*1000
echo "least_margin_mv = $&least_mv"
echo "least_margin_trip = $&where_trip"
echo "least_margin_cm_mv = $&where_cm"
echo "least_margin_case = $&where_case"
echo "least_margin_device = $&where_device"
let trip_least_mv = trip_least*1000
echo "trip_margin_mv = $&trip_least_mv"
echo "trip_margin_trip = $&trip_where_trip"
echo "trip_margin_cm_mv = $&trip_where_cm"
echo "trip_margin_case = $&trip_where_case"
echo "trip_margin_device = $&trip_where_device"
let pair_mv = pair_least*1000
let cascode_mv = cascode_least*1000
let tail_mv = tail_least*1000
let sink_mv = sink_least*1000
let dac_cascode_mv = dac_cascode_least*1000
let latch_mv = latch_least*1000
echo "least_pair_margin_mv = $&pair_mv"
echo "least_cascode_margin_mv = $&cascode_mv"
echo "least_tail_margin_mv = $&tail_mv"
echo "least_sink_margin_mv = $&sink_mv"
echo "least_dac_cascode_margin_mv = $&dac_cascode_mv"
echo "least_latch_margin_mv = $&latch_mv"
let draw_ua = draw_worst*1e6
echo "cascode_draw_ua = $&draw_ua"
echo "switch_ron_ohm = $&ron_worst"
echo "failed_cases = $&failed"
echo "counted_devices = $&counted"
.endc
.end
