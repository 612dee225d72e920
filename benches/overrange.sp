Coltrac overrange: column current beyond full scale, then back within it
.param vy=1.6 code=1 over_ua=300 back_ua=100
.include $ROOT/spice/coltrac.spice
.include $ROOT/benches/fixture.inc

xdut VDD 0 Y X Z IREF CTL1 CTL0 coltrac

* COLUMN CURRENT: +OVER AT 1 US, +BACK AT 4 US, -OVER AT 7 US, -BACK AT 10 US
Ix 0 XI pwl(0 0 1u 0 1.01u {over_ua*1u} 4u {over_ua*1u} 4.01u {back_ua*1u}
+ 7u {back_ua*1u} 7.02u {-over_ua*1u} 10u {-over_ua*1u} 10.01u {-back_ua*1u})
Rcol XI YS 100meg
Vxm XI X 0

.control
save v(x) v(y) i(vzm) i(vxm)
tran 2n 13u 0 2n
write overrange.raw v(x) v(y) i(vzm) i(vxm)
.endc
.end
