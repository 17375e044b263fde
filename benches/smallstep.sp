* smallstep: ring-down of small load steps (the stability of any path from VOUT to the
* gate, which the loop bench's injection at fb does not break). VIN ramps from 0 to {vdd}
* in 10 us through 1 ohm; the load collapses below ~0.2 V (VIN starts at 0). Four edges of
* 100 uA in 100 ns, each held 200 us:
*   near no load: 10 -> 110 uA at 600 us, 110 -> 10 uA at 800 us;
*   near full load: 0.9 -> 1.0 mA at 1300 us, 1.0 -> 0.9 mA at 1500 us
*   (between them the load ramps from 10 uA to 0.9 mA over 1000..1050 us and settles).
* Overshoot of one edge: the edge first pushes VOUT away from its settled value before the
* edge, v0, by the excursion d (a load rise: d = v0 - lowest VOUT after the edge; a load
* fall: d = highest VOUT after the edge - v0); the overshoot is how far VOUT then swings
* past its final settled value v1 the other way, after that extreme (a load rise: highest
* VOUT after the lowest point minus v1), as % of d. v0 and v1 are the means over the 20 us
* before the edge and the last 20 us of its hold. benches/post.py smallstep prints
* overshoot_pct (the largest of the four edges) and each edge's overshoot and d; it fails
* the run if VOUT is not settled before or after any edge (spread over the 50 us before the
* edge or the last 50 us of its hold above 5% of d, or 0.2 mV), or if an edge moves VOUT by
* less than 0.5 mV. Maximum time step 50 ns.
.include ip/core.spice
.include ip/bunker_rail.spice
vin vsup 0 pwl 0 0 10u {vdd}
rin vsup VIN 1
.include benches/pins_code16.sp
xdut VIN VOUT 0 VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SLEEP BOR_N bunker_rail
vlset lset 0 pwl 0 10u 600u 10u 600.1u 110u 800u 110u 800.1u 10u 1000u 10u 1050u 0.9m
+ 1300u 0.9m 1300.1u 1m 1500u 1m 1500.1u 0.9m
bload VOUT 0 i = v(lset) * 0.5 * (1 + tanh((v(VOUT) - 0.2) / 0.03))
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT) v(xdut.xcore.gate)
tran 0.1u 1700u 0 0.05u
wrdata smallstep.dat v(VOUT) v(xdut.xcore.gate)
.endc
.end
