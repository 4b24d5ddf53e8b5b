*==============================================================================
* slice_fixture.sp   one slice with its twin mux as load
*==============================================================================
* The mux decodes the slice enable, exactly as in the trip point; its second
* input is held low and SEL selects this slice.
.subckt slice_fixture VIP VIM VRPI VRMI CKIN C0 C1 C2 C3 CAL DOUT
+ VBN VBC VBD VBDC AVDD DVDD VSS
XS    VIP VIM VRPI VRMI CKIN ENA C0 C1 C2 C3 CAL Q VBN VBC VBD VBDC
+     AVDD DVDD VSS comparator
XMUX  Q VSS VSS VSS ENA ENB DOUT DVDD VSS twin_mux
XWQ   Q    VSS cparasitic c=3f
XWEN  ENA  VSS cparasitic c=3f
XLOAD DOUT VSS cparasitic c=10f
.ends slice_fixture
