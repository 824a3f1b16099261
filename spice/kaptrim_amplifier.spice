* ----------------------------------------------------------------------------
* kaptrim_amplifier.spice  charge amplifier of the core, without its CMFB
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
