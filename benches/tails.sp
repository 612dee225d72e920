Coltrac tails: drawn output stage with both compensation amplifiers, driven at G

* SUPPLY AND BIAS REFERENCES
Vdd VDD 0 {vdd}
Ibn VDD VBN dc 10u
XMBN VBN VBN 0 0 sg13_hv_nmos w=40u l=4u ng=4
Ibp VBP 0 dc 5u
XMBP VBP VBP VDD VDD sg13_hv_pmos w=40u l=4u ng=4

* DRIVE AT G AND THE REFERENCE VR, EACH THROUGH A SOURCE RESISTANCE
Vmidg GD 0 {vdd/2}
Vg GS GD dc 0
Rg GS G 10k
Vr VRS 0 {vdd/2}
Rr VRS VR 10k
Cr VR 0 1p
Vctl1 CTL1 0 0
Vctl0 CTL0 0 {vdd}

* X HELD AT THE BIT-LINE LEVEL, Z INTO ITS LOAD
Vx XS 0 1.6
Vxm XS X 0
Vmid VMID 0 1.65
Vzm ZL Z 0
Rz ZL VMID 2k
Cz ZL VMID 1p

xout VDD 0 G X Z VR L U D16 D18 NG PG CTL1 CTL0 VBN VBP VDD 0 coltrac_output
xlower VDD 0 D16 L NG VBP coltrac_comp_lower
xupper VDD 0 D18 U PG VBN coltrac_comp_upper

.control
save i(vxm) i(vzm)
dc Vg -0.3 0.3 5m
* judged over the column's range, |Ix| up to 200 uA
let error = abs(i(vzm) + i(vxm)) * (abs(i(vxm)) le 200e-6)
meas dc error_worst max error
meas dc ix_low min i(vxm)
meas dc ix_high max i(vxm)
let error_ua = error_worst * 1e6
let ix_low_ua = ix_low * 1e6
let ix_high_ua = ix_high * 1e6
echo "error_ua = $&error_ua"
echo "ix_low_ua = $&ix_low_ua"
echo "ix_high_ua = $&ix_high_ua"
.endc
.end
