Test-mode readings low at long time steps
=========================================

With the tone set low enough for the fast corners, a run of the chain at code 63 and tt with a -40 dBm tone delivered 1.9 dB less to rfout than the same run with steps held under 0.125 ps, and its detector rose by half as much.
The tone's decks run at reltol=1e-3 with trapezoidal steps, and at small signals the truncation error let the step grow to about 0.6 ps, 12 points a period, where trapezoidal integration shifts the 140 GHz networks' tuning by about 2.5%.
At -15 dBm the larger signal had kept the step short, so the runs at that level were not affected.
The transfer deck, with a 1 ps step limit, read its detector 0.1 to 0.8 dB low against 0.25 ps.

Every tone deck now steps at about 0.25 ps at most while the tone is on, and at tt the detector reading at -40 to -36 dBm then lies within 1% of a run at 0.125 ps.
The transfer and compression decks, where the tone is on throughout, set a tran step limit of 0.25 ps.
The tone and sequence decks wait 40 ns with the tone off, which a step limit would also hold at 0.25 ps, so they carry an isolated 280 GHz sine on a 1 pF capacitor, gated on with the tone, whose truncation error holds the step near 0.25 ps while the tone is on and lets it grow while it is off.
Damping the trapezoidal steps with xmu=0.4 or using gear integration was no way out, because at 0.25 ps either one read the same -40 dBm tone 1.5 to 5 dB low at rfout.
