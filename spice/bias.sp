*==============================================================================
* bias.sp    shared bias lines with power-down clamps
*==============================================================================

.subckt bias IBIAS PD VREFP VREFN VBN VBC VBD VBDC AVDD VSS

* tail reference
* One diode at the pin, so the pin sits one Vgs above VSS. The series switch
* opens in power-down and leaves the pin open. It is split in two, because the
* stack leaks a third of one device of twice the length at ff_hot.
XMSW1   IBIAS PDB   NS    VSS  sg13_lv_nmos w=4u    l=0.5u
XMSW2   NS    PDB   NB    VSS  sg13_lv_nmos w=4u    l=0.5u
* same 4u/1u unit and L as the core tails
XMN0    NB    NB    VSS   VSS  sg13_lv_nmos w=32u   l=1u    ng=8
* filters clock kicks together with the slices' gate load
XRF     NB    VBN   VSS   rppd  w=1u   l=19u    b=0

* mirror cascode gate, two diodes at a quarter of the pin branch
* Fed from NB through a PMOS mirror of its own, because a branch from PG would
* hold itself off with PG at AVDD. The diodes run at the densities of XMN1C and XMN0.
XMN5    P5    NB    VSS   VSS  sg13_lv_nmos w=8u    l=1u    ng=2
XMP5    P5    P5    AVDD  AVDD sg13_lv_pmos w=8u    l=1u    ng=2
XMP6    VCAS  P5    AVDD  AVDD sg13_lv_pmos w=8u    l=1u    ng=2
XMNC0   VCAS  VCAS  NC    VSS  sg13_lv_nmos w=1u    l=0.5u
XMNC1   NC    NC    VSS   VSS  sg13_lv_nmos w=8u    l=1u    ng=2

* PMOS mirror, 50 uA in
XMN1    N1D   NB    VSS   VSS  sg13_lv_nmos w=32u   l=1u    ng=8
XMN1C   PG    VCAS  N1D   VSS  sg13_lv_nmos w=4u    l=0.5u
XMP0    PG    PG    AVDD  AVDD sg13_lv_pmos w=32u   l=1u    ng=8

* replica gates, 50 mV apart about the ladder midpoint
* Two tap spacings, 1/8 of VREFP - VREFN. A wider split lowers the share of the
* copies' errors in the difference, and tanh compression (7% at 27 C) still
* moves by only 2% over temperature.
XRQT    VREFP QP    VSS   rppd  w=2u   l=262.5u b=0
XRQM    QP    QM    VSS   rppd  w=2u   l=75u    b=0
XRQB    QM    VREFN VSS   rppd  w=2u   l=262.5u b=0

* gm replica of one core pair
* Same L and current density as XMAI (tail of 24 tail units), offset sigma
* 1.1 mV or 2% of the split. No cascodes: the PMOS diodes leave no room for
* them at 1.08 V, and at a fixed current density the pair gm moves little
* with Vds in saturation.
XMQT    QS    NB    VSS   VSS  sg13_lv_nmos w=96u   l=1u    ng=24
XMQA    GA    QP    QS    VSS  sg13_lv_nmos w=50u   l=0.5u  ng=5
XMQB    GB    QM    QS    VSS  sg13_lv_nmos w=50u   l=0.5u  ng=5
XMLA    GA    GA    AVDD  AVDD sg13_lv_pmos w=310u  l=1u    ng=31
XMLB    GB    GB    AVDD  AVDD sg13_lv_pmos w=310u  l=1u    ng=31

* difference current into the DAC reference, 4/31 of gm x 50 mV
* The ratio puts the decided step midway, on a log scale, between its least
* (ff_cold) and its largest (trips 1 and 15 at ff_hot_low).
* The sink is cascoded like the DAC reference, so its bottom device sees the
* Vds of its diode.
XMKA    VBDC  GA    AVDD  AVDD sg13_lv_pmos w=40u   l=1u    ng=4
XMKB    KC    GB    AVDD  AVDD sg13_lv_pmos w=40u   l=1u    ng=4
XMKC    KC    KC    KN    VSS  sg13_lv_nmos w=20u   l=0.5u  ng=2
XMKN    KN    KN    VSS   VSS  sg13_lv_nmos w=8u    l=2u    ng=4
XMKD    VBDC  KC    KM    VSS  sg13_lv_nmos w=20u   l=0.5u  ng=2
XMKM    KM    KN    VSS   VSS  sg13_lv_nmos w=8u    l=2u    ng=4

* DAC reference diode and cascode, four units
* wider than the output cascodes so the unit sinks keep 0.3 V at ss_cold
XMDC    VBDC  VBDC  VBD   VSS  sg13_lv_nmos w=20u   l=0.5u  ng=2
XMDD    VBD   VBD   DFOOT VSS  sg13_lv_nmos w=8u    l=2u    ng=4
* copies the drop of the DAC enable footer at 4/15 of its current
XMDF    DFOOT PDB   VSS   VSS  sg13_lv_nmos w=2.13u l=0.13u

* top-gate level, VREFP + 25 mV
* The highest pair gate is VREFP plus the common-mode tolerance. The 3 uA
* flows into VREFP, which the ladder takes from the external reference.
XMP3    VTOP  PG    AVDD  AVDD sg13_lv_pmos w=2u    l=1u
XRV     VTOP  VREFP VSS   rppd  w=1u   l=31u    b=0

* cascode gate from a top-gate pair and cascode replica
* VBC = VTOP - Vgs(pair) + Vds(pair) + Vgs(cascode). Each replica runs near the
* current density of its core device at the trip point (pair 1.8 uA/um,
* cascode 4.6 uA/um). XRRM adds the pair Vds, 0.11 V at tt.
XMRP    AVDD  VTOP  RS    VSS  sg13_lv_nmos w=8u    l=0.5u
XMRS    RS    VBN   VSS   VSS  sg13_lv_nmos w=16u   l=1u    ng=4
XRRM    RD    RS    VSS   rppd  w=1u   l=49u    b=0
XMRC    VBC   VBC   RD    VSS  sg13_lv_nmos w=2.7u  l=0.5u
* Runs out of headroom near AVDD - 40 mV, which caps VBC at ss_cold.
XMP2    VBC   PG    AVDD  AVDD sg13_lv_pmos w=8u    l=1u    ng=2

* power-down
XMIP    PDB   PD    AVDD  AVDD sg13_lv_pmos w=1u    l=0.13u
XMIN    PDB   PD    VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u
XMCPG   PG    PDB   AVDD  AVDD sg13_lv_pmos w=1u    l=0.13u
XMCP5   P5    PDB   AVDD  AVDD sg13_lv_pmos w=1u    l=0.13u
XMCGA   GA    PDB   AVDD  AVDD sg13_lv_pmos w=1u    l=0.13u
XMCGB   GB    PDB   AVDD  AVDD sg13_lv_pmos w=1u    l=0.13u
XMCNB   NB    PD    VSS   VSS  sg13_lv_nmos w=1u    l=0.13u
XMCS    VCAS  PD    VSS   VSS  sg13_lv_nmos w=1u    l=0.13u
XMCN    VBN   PD    VSS   VSS  sg13_lv_nmos w=1u    l=0.13u
XMCC    VBC   PD    VSS   VSS  sg13_lv_nmos w=1u    l=0.13u
XMCD    VBD   PD    VSS   VSS  sg13_lv_nmos w=1u    l=0.13u
XMCDC   VBDC  PD    VSS   VSS  sg13_lv_nmos w=1u    l=0.13u

.ends bias
