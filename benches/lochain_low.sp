lo chain at 19.08 GHz, the 57.25 GHz band edge: tripler and lo amplifier with their level loop, into the mixer and detector

.param lo_hz = 19.08e9
.include benches/lochain.inc

.end
