*==============================================================================
* regen_latch.sp    StrongARM latch with set-reset output stage
*==============================================================================

.subckt regen_latch INP INM CK QP QM DVDD VSS

* clocked tail
XMTAIL  tail       CK         VSS        VSS   sg13_lv_nmos w=6u    l=0.13u ng=2

* input pair
* Kept at 2 um so the input stays near 3 fF and the kick into the 1.4 kohm core output is small.
XMINP   foot_set   INP        tail       VSS   sg13_lv_nmos w=2u    l=0.13u ng=1
XMINM   foot_reset INM        tail       VSS   sg13_lv_nmos w=2u    l=0.13u ng=1

* cross-coupled pair
XMNSET  set_b      reset_b    foot_set   VSS   sg13_lv_nmos w=2u    l=0.13u ng=1
XMNRST  reset_b    set_b      foot_reset VSS   sg13_lv_nmos w=2u    l=0.13u ng=1
XMPSET  set_b      reset_b    DVDD       DVDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMPRST  reset_b    set_b      DVDD       DVDD  sg13_lv_pmos w=2u    l=0.13u ng=1

* reset switches
* The pair drains have no reset switch of their own. They charge to about
* DVDD - Vth through the cross-coupled NMOS while CK is low.
XMRSET  set_b      CK         DVDD       DVDD  sg13_lv_pmos w=0.8u  l=0.13u ng=1
XMRRST  reset_b    CK         DVDD       DVDD  sg13_lv_pmos w=0.8u  l=0.13u ng=1

* side detectors
* Skewed high (wide PMOS, narrow NMOS) so they fire early on a falling latch node.
XMPSB   set        set_b      DVDD       DVDD  sg13_lv_pmos w=1.5u  l=0.13u ng=1
XMNSB   set        set_b      VSS        VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMPRB   reset      reset_b    DVDD       DVDD  sg13_lv_pmos w=1.5u  l=0.13u ng=1
XMNRB   reset      reset_b    VSS        VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1

* output drivers
* Each output is pulled up from its own latch side and pulled down from the
* other side's detector, so QP and QM switch together.
XMPQP   QP         set_b      DVDD       DVDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMNQP   QP         reset      VSS        VSS   sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMPQM   QM         reset_b    DVDD       DVDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMNQM   QM         set        VSS        VSS   sg13_lv_nmos w=1.5u  l=0.13u ng=1

* hold keepers
* Long and narrow, because the drivers must overpower them on every decision.
XMPKP   QP         QM         DVDD       DVDD  sg13_lv_pmos w=0.15u l=0.5u  ng=1
XMNKP   QP         QM         VSS        VSS   sg13_lv_nmos w=0.15u l=0.5u  ng=1
XMPKM   QM         QP         DVDD       DVDD  sg13_lv_pmos w=0.15u l=0.5u  ng=1
XMNKM   QM         QP         VSS        VSS   sg13_lv_nmos w=0.15u l=0.5u  ng=1

.ends regen_latch
