* sustrio channel at 60.25 GHz with a 20 GHz lo at -3 dBm
.param rf_dbm=-40 rf_hz=60.25e9 lo_dbm=-3 lo_hz=20e9
.include spice/lo_chain.spice
.include spice/sustrio.spice
.include benches/channel_body.sp
.end
