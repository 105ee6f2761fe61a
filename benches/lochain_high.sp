lo chain at 21.33 GHz, the 64 GHz band edge: tripler and lo amplifier with their level loop, into the mixer and detector

.param lo_hz = 21.33e9
.include benches/lochain.inc

.end
