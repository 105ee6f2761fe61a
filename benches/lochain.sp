lo chain at 20 GHz: tripler and lo amplifier with their level loop, into the mixer and detector

.param lo_hz = 20e9
.include benches/lochain.inc

.end
