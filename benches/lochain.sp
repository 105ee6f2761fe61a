lo chain at 20 GHz: tripler and lo amplifier with their level loop, into the mixer and detector

.param lo_hz = 20e9 lo_emf = 0.6325
.include benches/lochain.inc

.end
