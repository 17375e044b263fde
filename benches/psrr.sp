* psrr: ac 1 in series with VIN (the VIN source carries it), 1 mA load, VIN = {vdd}.
* Operating point guided by .nodeset to the running bias; benches/post.py psrr fails unless
* VOUT at that point lies within 5% of 1.80 V, then prints psrr_100_db and psrr_1k_db as
* -20 log10 abs(vout/vin_ac).
.include ip/core.spice
.include ip/bunker_rail.spice
vin vsup 0 dc {vdd} ac 1
rin vsup VIN 1
.include benches/pins_code16.sp
xdut VIN VOUT 0 VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SLEEP BOR_N bunker_rail
iload VOUT 0 1m
.nodeset v(xdut.NBIAS)=0.6 v(VOUT)=1.8 v(xdut.FB)=1.2
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vop = v(VOUT)
wrdata psrr_op.dat vop vop
ac dec 20 10 100k
let h = v(VOUT)/v(vsup)
wrdata psrr.dat h
.endc
.end
