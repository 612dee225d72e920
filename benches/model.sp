Coltrac model: block runs for the model's parameters at one corner
.param vy=1.6 code=1 ix_ua=0
.include $ROOT/spice/coltrac.spice
.include $ROOT/benches/fixture.inc

xdut VDD 0 Y X Z IREF CTL1 CTL0 coltrac

* COLUMN CURRENT INTO X
Ix 0 XI dc 0 ac 1
Rcol XI YS 100meg
Vxm XI X 0

.control
save i(vxm) i(vzm) v(x) v(y) i(vdd) i(vrefm)

* TRANSFER
* Both half sweeps start from the same operating point, as in the convey bench.
option reltol=1e-6
dc Ix -2u 200u 2u
dc Ix -2u -200u -2u
write model_dc.raw dc1.all dc2.all
option reltol=1e-4

* BANDWIDTH AT IX = 0
optran 0 0 0 100n 10u 0
op
ac dec 40 1k 1g
write model_ac.raw i(vxm) i(vzm)

* QUIESCENT CURRENT BY CODE
* The same measure as the idle bench, from a transient start at each code.
foreach code 0 1 2 3
  alterparam code=$code
  reset
  op
  let iq_ua = (-i(vdd) - i(vrefm) - abs(i(vzm))) * 1e6
  echo "iq_code$code = $&iq_ua"
end
.endc
.end
