* ----------------------------------------------------------------------------
* kaptrim_channel.spice  whole kaptrim channel above the leaves
* ----------------------------------------------------------------------------

.subckt kaptrim_channel VDD VSS VREF CLK PLATE1 PLATE2 MEMBRANE OUTP OUTN
+ SIGN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 AMP_RESET TRIM_CLK DECIDE

* clocks and drive
Xclock  CLK STROBE TRIM_CLK PH PHB P1 P2 VDD VSS                      kaptrim_clockgen
Xdrive  PH PHB VREF PLATE1 PLATE2 VDD VSS                             kaptrim_drive
Xdac    PH PHB SIGN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 MEMBRANE VREF VDD VSS kaptrim_dac

* amplifier inputs
Xdummy  DUMMY VSS                                                     kaptrim_dummy
Xvcm    VREF VCM VSS                                                  kaptrim_vcm

* charge amplifier and demodulator
Xamp    MEMBRANE DUMMY AOUTP AOUTN P1 P2 AMP_RESET VCM VDD VSS        kaptrim_chargeamp
Xdemod  AOUTP AOUTN OUTP OUTN P1 P2 VDD VSS                           kaptrim_demod
Xcomp   OUTP OUTN STROBE DECIDE VDD VSS                               kaptrim_comparator

* wire loads, estimated
Cw_membrane  MEMBRANE VSS  60f
Cw_dummy     DUMMY    VSS  60f
Cw_aoutp     AOUTP    VSS  30f
Cw_aoutn     AOUTN    VSS  30f
Cw_outp      OUTP     VSS  20f
Cw_outn      OUTN     VSS  20f

.ends kaptrim_channel
