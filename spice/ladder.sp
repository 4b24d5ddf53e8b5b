*==============================================================================
* ladder.sp          differential rppd reference ladder, 16 segments
*==============================================================================
.subckt ladder VREFP VREFN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VSS

* segments, VREFN side first
XR1   T1    VREFN VSS rppd w=10u l=1.65u b=0  ; 50 ohm: 500 uA at 0.4 V, 0.19 sq so wide
XR2   T2    T1    VSS rppd w=10u l=1.65u b=0
XR3   T3    T2    VSS rppd w=10u l=1.65u b=0
XR4   T4    T3    VSS rppd w=10u l=1.65u b=0
XR5   T5    T4    VSS rppd w=10u l=1.65u b=0
XR6   T6    T5    VSS rppd w=10u l=1.65u b=0
XR7   T7    T6    VSS rppd w=10u l=1.65u b=0
XR8   T8    T7    VSS rppd w=10u l=1.65u b=0
XR9   T9    T8    VSS rppd w=10u l=1.65u b=0
XR10  T10   T9    VSS rppd w=10u l=1.65u b=0
XR11  T11   T10   VSS rppd w=10u l=1.65u b=0
XR12  T12   T11   VSS rppd w=10u l=1.65u b=0
XR13  T13   T12   VSS rppd w=10u l=1.65u b=0
XR14  T14   T13   VSS rppd w=10u l=1.65u b=0
XR15  T15   T14   VSS rppd w=10u l=1.65u b=0
XR16  VREFP T15   VSS rppd w=10u l=1.65u b=0

* tap decoupling
XC1   T1    VSS   cap_cmim w=18u l=18u  ; 0.49 pF: 100 ps against the 200 ohm tap
XC2   T2    VSS   cap_cmim w=18u l=18u
XC3   T3    VSS   cap_cmim w=18u l=18u
XC4   T4    VSS   cap_cmim w=18u l=18u
XC5   T5    VSS   cap_cmim w=18u l=18u
XC6   T6    VSS   cap_cmim w=18u l=18u
XC7   T7    VSS   cap_cmim w=18u l=18u
XC8   T8    VSS   cap_cmim w=18u l=18u
XC9   T9    VSS   cap_cmim w=18u l=18u
XC10  T10   VSS   cap_cmim w=18u l=18u
XC11  T11   VSS   cap_cmim w=18u l=18u
XC12  T12   VSS   cap_cmim w=18u l=18u
XC13  T13   VSS   cap_cmim w=18u l=18u
XC14  T14   VSS   cap_cmim w=18u l=18u
XC15  T15   VSS   cap_cmim w=18u l=18u
.ends ladder
