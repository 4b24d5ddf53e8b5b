*==============================================================================
* preamp_latch.sp    cascoded preamp-latch comparator core
*==============================================================================

.subckt preamp_latch VIP VIM VRP VRM CK CKD OUTP OUTM DACP DACM VBN VBC EN
+ AVDD VSS

* input and reference pairs
* 25 um2 per device: 1.1 mV pair offset, gm/Id near 20 at 75 uA for a 4 mV trim step
XMAI    DACP  VIP   SA    VSS  sg13_lv_nmos w=50u   l=0.5u  ng=5
XMAR    DACM  VRP   SA    VSS  sg13_lv_nmos w=50u   l=0.5u  ng=5
XMBI    DACM  VIM   SB    VSS  sg13_lv_nmos w=50u   l=0.5u  ng=5
XMBR    DACP  VRM   SB    VSS  sg13_lv_nmos w=50u   l=0.5u  ng=5

* cascodes
* Narrower than the pairs' current density would ask for: each um adds about 1 fF
* at the output, and 40 um trades 15 mV of pair headroom for the time constants.
XMCM    OUTM  VBC   DACP  VSS  sg13_lv_nmos w=40u   l=0.5u  ng=4
XMCP    OUTP  VBC   DACM  VSS  sg13_lv_nmos w=40u   l=0.5u  ng=4

* loads
* 20.7 um2 each. The offset split put 5 mV at ff_hot on loads of a quarter
* of this area.
XRLP    AVDD  OUTP  VSS   rppd  w=2u   l=10.36u b=0
XRLM    AVDD  OUTM  VSS   rppd  w=2u   l=10.36u b=0

* cross-coupled pair
* 9.6 um2 each at L 0.3 um. At 3.2 um2 and L 0.2 um it was the largest offset
* term of the split (8.3 mV at ff_hot), because a threshold step on one device
* moves the slice threshold by 0.87 times that step at ff_hot.
XMXP    OUTP  OUTM  SX    VSS  sg13_lv_nmos w=32u   l=0.3u  ng=8
XMXM    OUTM  OUTP  SX    VSS  sg13_lv_nmos w=32u   l=0.3u  ng=8

* tail sources
* 3x the bias diode in its 4u/1u unit. L of 1 um for output resistance at the end
* trips, and the width keeps Vdsat near 0.1 V with the pair gate at 0.50 V.
XMTA    TA    TAILG VSS   VSS  sg13_lv_nmos w=96u   l=1u    ng=24
XMTB    TB    TAILG VSS   VSS  sg13_lv_nmos w=96u   l=1u    ng=24

* tail steering
* The latch side turns on from CK directly and the pair side turns off one gate later,
* so the tail never floats at the sampling edge.
XMSA    TA    TRACK SA    VSS  sg13_lv_nmos w=10u   l=0.13u ng=2
XMSB    TB    TRACK SB    VSS  sg13_lv_nmos w=10u   l=0.13u ng=2
XMLA1   TA    CK    SX    VSS  sg13_lv_nmos w=5u    l=0.13u ng=1
XMLA2   TA    CKD   SX    VSS  sg13_lv_nmos w=5u    l=0.13u ng=1
XMLB1   TB    CK    SX    VSS  sg13_lv_nmos w=5u    l=0.13u ng=1
XMLB2   TB    CKD   SX    VSS  sg13_lv_nmos w=5u    l=0.13u ng=1

* pair-drain equalizer
* Shorts the pair drains only during the EQB pulse at the start of tracking.
* Held on through regeneration, it let the cascodes draw current from the high
* output and carried the decision into the next threshold. The pair sources
* stay apart: tied, a full-scale step 0.1 ns after sampling overturned the
* decision at ss_cold.
XMDQ    DACP  EQB   DACM  AVDD sg13_lv_pmos w=20u   l=0.13u ng=4

* track phase, NOR of CK and CKD
* CK's pull-down is wide: it turns the pairs off at the sampling edge, and a
* full-scale step 0.1 ns later overturned the decision at ss_cold with 1u,
* and at tt with 4u once TRACK carried its drawn wiring (about 20 fF).
XMTP1   TRACKN CK   AVDD  AVDD sg13_lv_pmos w=8u    l=0.13u ng=2
XMTP2   TRACK  CKD  TRACKN AVDD sg13_lv_pmos w=8u   l=0.13u ng=2
XMTN1   TRACK  CK   VSS   VSS  sg13_lv_nmos w=8u    l=0.13u ng=4
XMTN2   TRACK  CKD  VSS   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1

* output equalizer pulse
* EQB goes low when TRACK rises and stays low until the long NMOS has pulled
* QDLY down, about 250 ps at tt, which clears the regenerated swing early in
* the track phase. The NAND is wide because EQB also drives XMDQ, and the long
* NMOS is widened with its gate load to keep the pulse width.
XMQP    QDLY  TRACK AVDD  AVDD sg13_lv_pmos w=1u    l=0.13u ng=1
XMQN    QDLY  TRACK VSS   VSS  sg13_lv_nmos w=0.45u l=1u    ng=1
XMNP1   EQB   TRACK AVDD  AVDD sg13_lv_pmos w=1.5u  l=0.13u ng=1
XMNP2   EQB   QDLY  AVDD  AVDD sg13_lv_pmos w=1.5u  l=0.13u ng=1
XMNN1   EQB   TRACK EQMID VSS  sg13_lv_nmos w=3u    l=0.13u ng=1
XMNN2   EQMID QDLY  VSS   VSS  sg13_lv_nmos w=3u    l=0.13u ng=1

* output equalizer
XMEQ    OUTP  EQB   OUTM  AVDD sg13_lv_pmos w=8u    l=0.13u ng=2

* enable
XMEP    ENB   EN    AVDD  AVDD sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMEN    ENB   EN    VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMGP    TAILG EN    VBN   VSS  sg13_lv_nmos w=2u    l=0.13u ng=1
XMGD    TAILG ENB   VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1

.ends preamp_latch
