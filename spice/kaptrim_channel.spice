* ----------------------------------------------------------------------------
* kaptrim_channel.spice  whole kaptrim channel above the leaves
* ----------------------------------------------------------------------------

.subckt kaptrim_channel VDD VSS VREF CLK PLATE1 PLATE2 MEMBRANE OUTP OUTN
+ SIGN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 AMP_RESET TRIM_CLK DECIDE

* clocks and DAC
Xclock  CLK STROBE TRIM_CLK PH PHB P1 P2 VDD VSS                      kaptrim_clockgen
Xdac    PH PHB SIGN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 MEMBRANE VREF VDD VSS kaptrim_dac

* amplifier inputs and references
Xdummy  DUMMY VSS                                                     kaptrim_dummy
Xvcm    VREF VCM VSS                                                  kaptrim_vcm
Xbias   VBP VBPC VBNC VBNI VBN VBT VDD VSS                            kaptrim_bias

* drawn core: charge amplifier, CMFB, demodulator and plate drive
Xcore   VDD VSS VREF PH PHB P1 P2 AMP_RESET VCM VBP VBPC VBNC VBNI VBN VBT
+       MEMBRANE DUMMY AOUTP AOUTN CMFB OUTP OUTN PLATE1 PLATE2       kaptrim_core
Xcomp   OUTP OUTN STROBE DECIDE VDD VSS                               kaptrim_comparator

* wire loads outside the core, estimated
Cw_membrane  MEMBRANE VSS  60f
Cw_dummy     DUMMY    VSS  60f
Cw_outp      OUTP     VSS  20f
Cw_outn      OUTN     VSS  20f
Cw_plate1    PLATE1   VSS  150f
Cw_plate2    PLATE2   VSS  150f

.ends kaptrim_channel
