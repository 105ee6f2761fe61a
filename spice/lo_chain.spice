* tripler and lo amplifier with their coils
.subckt lo_chain lo_in_p lo_in_n lo_p lo_n vcc gnd ib_trip ib_loamp

* tripler, tail tank at 40 GHz and loads at 60 GHz
xtrip lo_in_p lo_in_n lo3_p lo3_n tail_top tail_bot vcc gnd ib_trip tripler
xltail tail_top tail_bot coil l=150p f0=40e9
xlload_p lo3_p vcc coil l=62p f0=60e9
xlload_n lo3_n vcc coil l=62p f0=60e9

* lo amplifier and its tank
xamp lo3_p lo3_n lo_p lo_n vcc gnd ib_loamp lo_amp
xltank_p lo_p vcc coil l=64p f0=60e9
xltank_n lo_n vcc coil l=64p f0=60e9

.ends lo_chain
