*==============================================================================
* trip_point.sp      twin comparator slices and their select mux
*==============================================================================
.subckt trip_point VIP VIM VRPI VRMI CKIN SEL PD CAL
+ CA0 CA1 CA2 CA3 CB0 CB1 CB2 CB3 DOUT VBN VBC VBD VBDC AVDD DVDD VSS

* twins
XA    VIP VIM VRPI VRMI CKIN ENA CA0 CA1 CA2 CA3 CAL QA VBN VBC VBD VBDC
+     AVDD DVDD VSS comparator
XB    VIP VIM VRPI VRMI CKIN ENB CB0 CB1 CB2 CB3 CAL QB VBN VBC VBD VBDC
+     AVDD DVDD VSS comparator

* select
XMUX  QA QB SEL PD ENA ENB DOUT DVDD VSS twin_mux

* wire loads
XWQA  QA  VSS cparasitic c=3f
XWQB  QB  VSS cparasitic c=3f
XWEA  ENA VSS cparasitic c=3f
XWEB  ENB VSS cparasitic c=3f
.ends trip_point
