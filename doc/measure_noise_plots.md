# Noise runs in the model bench

The first deck of the model bench ran the amplifier in hold, the sampling network, one rppd and one NMOS in one circuit. Its operating point needed gmin stepping, and ngspice's own operating point for the first `noise` then failed to converge, so the amplifier in hold now has a deck of its own (benches/model_noise.sp) that is the stability bench's circuit, and the other three share benches/model_track.sp.

Two traps of ngspice showed on the way. A noise run needs an AC value on its input source, or it stops with "ac input not found"; the hold deck sets it with `alter` so that the stability bench's circuit stays unchanged. Each noise run adds two plots, so the third run's spectrum is noise5, not noise1, and the first cut read the first run's spectrum at 1 Hz for every later run. The decks now name each plot.

The rppd check compares its noise density at 1 MHz with 4kTR. At 1 kHz the density squared came out 1.26 times 4kTR, which is the resistor's flicker noise, and the check would have failed a working resistor.
