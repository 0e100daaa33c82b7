Compression deck stopping at ss_hot
===================================

With the prewarped tone, the compression deck stopped at ss_hot with ngspice's 'timestep too small' in the first gain cell's npn13G2, 19 ns into the run, at the sweep's last level of +1 dBm, about 27 dB past the stage's input compression point there.
The levels above -19 dBm only drove the stage deeper into saturation, since the compression point lies between -54 dBm (ff_cold) and -26 dBm (ss_hot) at the input, so the sweep now ends at -19 dBm after 15 levels and 15 ns.
