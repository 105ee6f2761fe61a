* sustrio channel at 64 GHz with a 21.25 GHz lo
.param rf_dbm=-40 rf_hz=64e9 lo_dbm=0 lo_hz=21.25e9
.include spice/lo_chain.spice
.include spice/sustrio.spice
.include benches/channel_body.sp
.end
