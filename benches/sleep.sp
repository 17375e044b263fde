* sleep: input current and VOUT in sleep at 0 / 10 / 100 uA, against active at the same loads
* iq is read only once VOUT is settled within 0.1% and IIN is flat
.include ip/core.spice
.include ip/bunker_rail.spice
* supply
vin vsup 0 pwl 0 0 10u {vdd}
rin vsup VIN 1
.include benches/pins_code16.sp
xdut VIN VOUT 0 VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SLEEP BOR_N bunker_rail
* SLEEP high at 200 us, low at 4.7 ms
.param sleep=1
.param tsleep=200u
.param twake=4.7m
* load: sleep 0 / 10 / 100 uA, then active 100 / 10 / 0 uA, 50 us ramps between
vlset lset 0 pwl 0 0 2.7m 0 {2.7m + 50u} 10u 3.7m 10u {3.7m + 50u} 100u 5.0m 100u {5.0m + 50u} 10u 5.3m 10u {5.3m + 50u} 0
bload VOUT 0 i = v(lset) * 0.5 * (1 + tanh((v(VOUT) - 0.2) / 0.03))
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT) i(vin) v(BOR_N)
tran 0.5u 5.8m
let iin = -i(vin)
wrdata sleep.dat v(VOUT) iin v(BOR_N)
.endc
.end
