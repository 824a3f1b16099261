* ----------------------------------------------------------------------------
* kaptrim_core.spice  drawn core: charge amplifier and both choppers
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Charge amplifier without its CMFB
* ----------------------------------------------------------------------------

.subckt kaptrim_amplifier INP INN OUTP OUTN CMFB VBP VBPC VBNC VBNI VBT AMP_RESET VCM VDD VSS

* amplifier
Xota   INP INN OUTP OUTN CMFB VBP VBPC VBNC VBNI VBT GPN GPN GNN GNN VDD VSS kaptrim_ota

* feedback network
Xcf    INP OUTN INN OUTP                                     kaptrim_feedback_caps
Xrp    INP OUTN                                              kaptrim_pseudores
Xrn    INN OUTP                                              kaptrim_pseudores
Xresp  INP OUTN AMP_RESET VDD VSS                            kaptrim_switch
Xresn  INN OUTP AMP_RESET VDD VSS                            kaptrim_switch

* input common-mode hold
Xicm   INP INN INP INN VCM VBT VBNI VBPC AMP_RESET VDD VSS   kaptrim_icmfb

.ends kaptrim_amplifier

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------

* CMFB is a port so that .noise and .ac benches can hold it.
.subckt kaptrim_core VDD VSS VREF PH PHB P1 P2 AMP_RESET VCM VBP VBPC VBNC VBNI VBN VBT
+ INP INN AOUTP AOUTN CMFB OUTP OUTN PLATE1 PLATE2
Xamp   INP INN AOUTP AOUTN CMFB VBP VBPC VBNC VBNI VBT AMP_RESET VCM VDD VSS kaptrim_amplifier
Xcmfb  AOUTP AOUTN VCM VBN CMFB P1 P2 VDD VSS                kaptrim_cmfb
Xdemod AOUTP AOUTN OUTP OUTN P1 P2 VDD VSS                   kaptrim_demod
Xdrive PH PHB VREF PLATE1 PLATE2 VDD VSS                     kaptrim_drive
.ends kaptrim_core
