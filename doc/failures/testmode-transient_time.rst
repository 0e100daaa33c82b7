Test-mode transient taking hours
================================

The eight-code transient with the sequencer in d_cosim ran for over 25 minutes of CPU time at tt without reaching its end, and a 3 ns piece of it with the tone on took 7 minutes.
ngspice holds trtol at 1 beside XSPICE devices, so with reltol=1e-4 and gear integration the 140 GHz tone forced steps far below the 1 ps limit.
The tone's decks now run at reltol=1e-3 with trapezoidal integration, which a 1 ns piece ran in 29 s, and save only the two nodes the figures read.
The same piece at reltol=1e-4 with 0.25 ps steps gave a detector reading within 0.1 dB.
