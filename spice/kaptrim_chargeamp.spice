* ----------------------------------------------------------------------------
* kaptrim_chargeamp.spice  chopped charge amplifier of the channel
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Amplifier core: everything but the switched-capacitor CMFB
* ----------------------------------------------------------------------------

* CMFB and VBN are ports so that .ac and .noise benches can hold the CMFB
* node's DC level, which the switched capacitors leave undefined.
.subckt kaptrim_chargeamp_core INP INN OUTP OUTN CMFB VBN AMP_RESET VCM VDD VSS

* bias and amplifier
Xbias  VBP VBPC VBNC VBNI VBN VBT VDD VSS                    kaptrim_bias
Xota   INP INN OUTP OUTN CMFB VBP VBPC VBNC VBNI VBT GPN GPN GNN GNN VDD VSS kaptrim_ota

* feedback network
Xcf    INP OUTN INN OUTP                                     kaptrim_feedback_caps
Xrp    INP OUTN                                              kaptrim_pseudores
Xrn    INN OUTP                                              kaptrim_pseudores
Xresp  INP OUTN AMP_RESET VDD VSS                            kaptrim_switch
Xresn  INN OUTP AMP_RESET VDD VSS                            kaptrim_switch

* input common-mode hold
Xicm   INP INN INP INN VCM VBT VBNI VBPC AMP_RESET VDD VSS   kaptrim_icmfb

.ends kaptrim_chargeamp_core

* ----------------------------------------------------------------------------
* Charge amplifier
* ----------------------------------------------------------------------------

.subckt kaptrim_chargeamp INP INN OUTP OUTN P1 P2 AMP_RESET VCM VDD VSS
Xcore  INP INN OUTP OUTN CMFB VBN AMP_RESET VCM VDD VSS      kaptrim_chargeamp_core
Xcmfb  OUTP OUTN VCM VBN CMFB P1 P2 VDD VSS                  kaptrim_cmfb
.ends kaptrim_chargeamp
