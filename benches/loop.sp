* loop: loop gain by injection at FB, at {iload}, active mode
* the OTA's FB input is a MOS gate, so a series source there breaks the loop exactly
.include ip/core.spice
.include ip/bunker_rail.spice
.include benches/loop_net.sp
.end
