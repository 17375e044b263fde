* restart: VIN {vdd} -> {vdip} in 10 us, held 200 us, back in 10 us, at 100 uA
.include ip/core.spice
.include ip/bunker_rail.spice
.param vdip=0
* supply
vin vsup 0 pwl 0 0 10u {vdd} 300u {vdd} 310u {vdip} 510u {vdip} 520u {vdd}
rin vsup VIN 1
.include benches/pins_code16.sp
xdut VIN VOUT 0 VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SLEEP BOR_N bunker_rail
* load, collapsing below ~0.2 V as a real load does
bload VOUT 0 i = 100u * 0.5 * (1 + tanh((v(VOUT) - 0.2) / 0.03))
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT)
tran 0.1u 900u 0 0.1u
wrdata restart.dat v(VOUT)
.endc
.end
