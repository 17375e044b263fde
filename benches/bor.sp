* bor: VIN 3.3 -> 1.5 V in 1 ms at 100 uA, held 0.5 ms, back in 1 ms; BOR_N's edges
* VIN fixed at 3.3 V: the flag's own slope, VOUT falling ~1.8 V/ms
* events from tev (sleep starts at 100 us and settles first), recorded for trec
.include ip/core.spice
.include ip/bunker_rail.spice
.param tev=1.5m
.param trec=3m
* supply
vin vsup 0 pwl 0 0 10u 3.3 {tev} 3.3 {tev + 1m} 1.5 {tev + 1.5m} 1.5 {tev + 2.5m} 3.3
rin vsup VIN 1
.include benches/pins_code16.sp
xdut VIN VOUT 0 VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SLEEP BOR_N bunker_rail
* load
bload VOUT 0 i = 100u * 0.5 * (1 + tanh((v(VOUT) - 0.2) / 0.03))
.param trec_used={trec}
.csparam tstop={tev + trec_used}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT) v(BOR_N)
tran 0.5u $&tstop 0 0.5u
wrdata bor.dat v(VOUT) v(BOR_N)
.endc
.end
