* sleeploop: loop gain by injection at FB, at {iload}, sleep mode
* SLEEP high from t = 0: the operating point is the sleep state
.include ip/core.spice
.include ip/bunker_rail.spice
.include benches/loop_net.sp
.param sleep=1
.param sleep0=1
.end
