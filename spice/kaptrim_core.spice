* ----------------------------------------------------------------------------
* kaptrim_core.spice  drawn core: charge amplifier and both choppers
* ----------------------------------------------------------------------------

* CMFB is a port so that .noise and .ac benches can hold it.
.subckt kaptrim_core VDD VSS VREF PH PHB P1 P2 AMP_RESET VCM VBP VBPC VBNC VBNI VBN VBT
+ INP INN AOUTP AOUTN CMFB OUTP OUTN PLATE1 PLATE2
Xamp   INP INN AOUTP AOUTN CMFB VBP VBPC VBNC VBNI VBT AMP_RESET VCM VDD VSS kaptrim_amplifier
Xcmfb  AOUTP AOUTN VCM VBN CMFB P1 P2 VDD VSS                kaptrim_cmfb
Xdemod AOUTP AOUTN OUTP OUTN P1 P2 VDD VSS                   kaptrim_demod
Xdrive PH PHB VREF PLATE1 PLATE2 VDD VSS                     kaptrim_drive
.ends kaptrim_core
