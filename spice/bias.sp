*==============================================================================
* bias.sp    shared bias lines with power-down clamps
*==============================================================================

.subckt bias IBIAS PD VREFP VBN VBC VBD VBDC AVDD VSS

* tail reference
* IBIAS sits one Vgs above the diode and biases the mirror cascode, so the
* mirror copies 50 uA at the diode's own Vds.
XMNC0   IBIAS IBIAS NB    VSS  sg13_lv_nmos w=4u    l=0.5u
* same 4u/1u unit and L as the core tails
XMN0    NB    NB    VSS   VSS  sg13_lv_nmos w=32u   l=1u    ng=8
* filters clock kicks together with the slices' gate load
XRF     NB    VBN   VSS   rppd  w=1u   l=19u    b=0

* PMOS mirror, 50 uA in
XMN1    N1D   NB    VSS   VSS  sg13_lv_nmos w=32u   l=1u    ng=8
XMN1C   PG    IBIAS N1D   VSS  sg13_lv_nmos w=4u    l=0.5u
XMP0    PG    PG    AVDD  AVDD sg13_lv_pmos w=32u   l=1u    ng=8

* DAC unit and cascode, 10.2 uA through four units
* A 2.55 uA unit, because the decided step at 3 uA read up to 5.1 mV at tt.
XMP1    VBDC  PG    AVDD  AVDD sg13_lv_pmos w=6.53u l=1u    ng=2
* wider than the output cascodes so the unit sinks keep 0.3 V at ss_cold
XMDC    VBDC  VBDC  VBD   VSS  sg13_lv_nmos w=20u   l=0.5u  ng=2
XMDD    VBD   VBD   DFOOT VSS  sg13_lv_nmos w=8u    l=2u    ng=4
* copies the drop of the DAC enable footer at 12/45 of its current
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
XMCI    IBIAS PD    VSS   VSS  sg13_lv_nmos w=2u    l=0.13u
XMCN    VBN   PD    VSS   VSS  sg13_lv_nmos w=1u    l=0.13u
XMCC    VBC   PD    VSS   VSS  sg13_lv_nmos w=1u    l=0.13u
XMCD    VBD   PD    VSS   VSS  sg13_lv_nmos w=1u    l=0.13u
XMCDC   VBDC  PD    VSS   VSS  sg13_lv_nmos w=1u    l=0.13u

.ends bias
