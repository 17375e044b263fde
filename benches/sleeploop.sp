* sleeploop: loop gain by injection at FB, at {iload}, sleep mode
* SLEEP high from t = 0: the operating point is the sleep state
.include ip/core.spice
.include ip/bunker_rail.spice
* operating point by a 4 ms transient with the supplies ramped over 1 ms: the level
* shifter, the flag and the bias have more than one DC state, and gmin or source stepping
* found the wrong one or none at ss_cold
.control
optran 0 0 0 1u 4m 1m
.endc
.include benches/loop_net.sp
.param sleep=1
.param sleep0=1
.end
