* core: the drawn core (ota + pass + drive, ip/core.spice) regulating on its own at 100 uA.
* Row core_vout (core.vout_v). Hand-written. No ideal element stands between blocks:
* NBIAS comes from the bias cell (build/netlist/bias.spice) and FB from the divider's tap T16,
* its 2/3 tap (code 16; build/netlist/divider.spice); VREF is 1.20 V through 10 kohm.
* VIN ramps from 0 to {vdd} in 10 us, so the bias cell starts as it does in the macro; the
* 100 uA load collapses below ~0.2 V as a real load does (an ideal sink at VIN = 0 would pull
* VOUT negative). vout_v is VOUT averaged over 500 to 600 us; it is printed only if VOUT moved
* by less than 1 mV over that window, so a core that has not settled fails the row.
* Only ports are probed, so the deck runs on an extracted core whatever its inner net names.
.include build/netlist/bias.spice
.include build/netlist/divider.spice
vin VIN 0 pwl 0 0 10u {vdd}
* active mode: SLPN at VIN, SLP low
xbias VIN 0 NBIAS VIN bias
xdiv VOUT 0 VIN t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 FB t17 t18 t19 t20 t21 t22 t23
+ t24 t25 t26 t27 t28 t29 t30 t31 divider
vref vr 0 1.2
rvref vr VREF 10k
bload VOUT 0 i = 100u * 0.5 * (1 + tanh((v(VOUT) - 0.2) / 0.03))
xdut VIN 0 NBIAS 0 VIN VREF FB VOUT core
.control
set num_threads=1
save v(VOUT)
tran 0.5u 600u
meas tran vout_v avg v(VOUT) from=500u to=600u
meas tran v500 find v(VOUT) at=500u
meas tran v600 find v(VOUT) at=600u
let moved = abs(v600 - v500)
if moved < 1e-3
  print vout_v
else
  echo core: VOUT still moving between 500 and 600 us
  print moved
end
.endc
.end
