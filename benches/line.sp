* line: VIN 2.0 -> 5.5 -> 2.0 V in 10 us edges while regulating at {iload}
* VIN fixed, not {vdd}: the row spans the whole supply range at every corner
* VIN edges from tev (600 us; later in sleep, which settles slower), recorded for trec
.include ip/core.spice
.include ip/bunker_rail.spice
.param tev=600u
.param tmax=50n
.csparam tmaxs={tmax}
.param trec=520u
* supply
vin vsup 0 pwl 0 0 10u 2.0 {tev} 2.0 {tev + 10u} 5.5 {tev + 210u} 5.5 {tev + 220u} 2.0
rin vsup VIN 1
.include benches/pins_code16.sp
xdut VIN VOUT 0 VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SLEEP BOR_N bunker_rail
* load, collapsing below ~0.2 V as VIN starts at 0
bload VOUT 0 i = {iload} * 0.5 * (1 + tanh((v(VOUT) - 0.2) / 0.03))
.param trec_used={trec}
.csparam tstop={tev + trec_used}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT) v(xdut.xcore.gate) v(BOR_N)
* 50 ns step: fast gate swings are undersampled at ngspice's default
tran 0.1u $&tstop 0 $&tmaxs
wrdata line.dat v(VOUT) v(xdut.xcore.gate) v(BOR_N)
.endc
.end
