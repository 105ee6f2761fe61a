* sustrio channel at 57.25 GHz with a 19 GHz lo
.param rf_dbm=-40 rf_hz=57.25e9 lo_dbm=0 lo_hz=19e9
.include spice/lo_chain.spice
.include spice/sustrio.spice
.include benches/channel_body.sp
.end
