* CORE WITH THE LOOP BREAKS
* X is the output stage's side of the bit-line. XS is the input stage's sense of
* X and XC the Miller capacitor's X side, NGA and PGA the amplifier outputs and NG
* and PG the mirror gates. The top ties each group, so the loop bench can break
* them. D16 and D18 are brought out for the tailstep bench only. VDDT and VSST
* are the source straps of the tail mirrors, which the top ties to the rails, so
* that a bench can measure the tail current. IREF runs through the bias block's
* diode stack, so its pin is the NMOS cascode gate. VDDB and VSSB are the
* source straps of the boost's output devices, tied to the rails in the top, so
* that a bench can read the boost current.
.subckt coltrac_core VDD VSS Y X XS XC Z IREF CTL1 CTL0 NGA NG PGA PG D16 D18 VDDT VSST VDDB VSSB
xbias VDD VSS IREF VR VBN VBP VBPC coltrac_bias
xin VDD VSS Y XS XC G VBN IREF VBP VBPC VR coltrac_input
xout VDD VSS G X Z VR L U D16 D18 NG PG CTL1 CTL0 VBN VBP VDDT VSST coltrac_output
xlower VDD VSS D16 L NGA VBP coltrac_comp_lower
xupper VDD VSS D18 U PGA VBN coltrac_comp_upper
xboost VDD VSS G VR L U VBN VBP VDDB VSSB coltrac_boost
.ends

* TOP
.subckt coltrac VDD VSS Y X Z IREF CTL1 CTL0
xcore VDD VSS Y X X X Z IREF CTL1 CTL0 NG NG PG PG D16 D18 VDD VSS VDD VSS coltrac_core
.ends
