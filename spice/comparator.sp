*==============================================================================
* comparator.sp      one comparator slice, core to flip-flop
*==============================================================================
.subckt comparator VIP VIM VRPI VRMI CKIN EN C0 C1 C2 C3 CAL Q
+ VBN VBC VBD VBDC AVDD DVDD VSS

* local clocks
XCLK  CKIN EN CK CKB CKD DVDD VSS clock_buffer

* front end
XFE   VIP VIM VRPI VRMI CK CKD C0 C1 C2 C3 CAL EN OUTP OUTM VBN VBC VBD VBDC
+     AVDD VSS front_end

* latches and flip-flop
XL1   OUTP OUTM CKB L1P L1M DVDD VSS regen_latch
XL2   L1P L1M CK L2P L2M DVDD VSS regen_latch
XDFF  L2P L2M CK Q DVDD VSS slice_dff

* wire loads
* The front end's outputs carry their own wiring in its extracted netlist.
XW1P  L1P  VSS cparasitic c=2f
XW1M  L1M  VSS cparasitic c=2f
XW2P  L2P  VSS cparasitic c=2f
XW2M  L2M  VSS cparasitic c=2f
.ends comparator
