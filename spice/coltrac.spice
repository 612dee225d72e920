* COLUMN WITH THE LOOP BREAKS
* X is the output stage's side of the bit-line. XS is the input stage's sense of
* X and XC the Miller capacitor's X side, NGA and PGA the amplifier outputs and NG
* and PG the mirror gates. The tops tie each group, so the loop bench can break
* them. D16 and D18 are brought out for the tailstep bench only. VDDT and VSST
* are the source straps of the tail mirrors and VDDB and VSSB those of the
* boost's output devices, which the tops tie to the rails, so that a bench can
* read the tail and boost currents. IB is the column's bias current, which the
* bias block sinks out of the local VBP diode.
.subckt coltrac_column VDD VSS Y X XS XC Z IB CTL1 CTL0 NGA NG PGA PG D16 D18 VDDT VSST VDDB VSSB
xbias VDD VSS VR IB VBN VCN VBPC coltrac_column_bias
xin VDD VSS Y XS XC G VBN VCN IB VBPC VR coltrac_input
xout VDD VSS G X Z VR L U D16 D18 NG PG CTL1 CTL0 VBN IB VDDT VSST coltrac_output
xlower VDD VSS D16 L NGA IB coltrac_comp_lower
xupper VDD VSS D18 U PGA VBN coltrac_comp_upper
xboost VDD VSS G VR L U VBN IB VDDB VSSB coltrac_boost
.ends

* ONE COLUMN ON THE BIAS BLOCK
* The single conveyor uses the array's bias block with one sink in use. The other
* fifteen sinks have their drains on VSS and carry no current.
.subckt coltrac_core VDD VSS Y X XS XC Z IREF CTL1 CTL0 NGA NG PGA PG D16 D18 VDDT VSST VDDB VSSB
xref VDD VSS IREF VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS IB coltrac_bias
xcolumn VDD VSS Y X XS XC Z IB CTL1 CTL0 NGA NG PGA PG D16 D18 VDDT VSST VDDB VSSB coltrac_column
.ends

* TOP
.subckt coltrac VDD VSS Y X Z IREF CTL1 CTL0
xcore VDD VSS Y X X X Z IREF CTL1 CTL0 NG NG PG PG D16 D18 VDD VSS VDD VSS coltrac_core
.ends
