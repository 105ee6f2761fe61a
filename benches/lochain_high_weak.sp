lo chain at 21.33 GHz and -3 dBm, the 64 GHz band edge with a weak synthesizer: tripler and lo amplifier with their level loop, into the mixer and detector

.param lo_hz = 21.33e9 lo_emf = 0.4478
.include benches/lochain.inc

.end
