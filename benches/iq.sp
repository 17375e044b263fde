* iq: input current at no load, read from a settled transient (not .op).
* VIN ramps from 0 to {vdd} in 10 us; no load; 2.5 ms. benches/post.py iq reads IIN only
* over the last 200 us, and fails unless VOUT there is within 0.1% of its final value and
* IIN is flat (after an overshoot only the 2 uA divider pulls VOUT down, and IIN reads low).
.include ip/core.spice
.include ip/bunker_rail.spice
vin vsup 0 pwl 0 0 10u {vdd}
rin vsup VIN 1
.include benches/pins_code16.sp
xdut VIN VOUT 0 VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SLEEP BOR_N bunker_rail
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT) i(vin)
tran 0.5u 2.5m
let iin = -i(vin)
wrdata iq.dat v(VOUT) iin
.endc
.end
