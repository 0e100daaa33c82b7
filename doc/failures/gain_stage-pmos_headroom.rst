Gain stage reference mirror out of saturation
=============================================

With hv pmos devices of w=10u l=1u ng=2 the diode-connected pmos needed 1.3 V of gate drive at 100 uA, so the S-parameter deck at tt showed the reference nmos slave with 0.19 V across it and well short of its current. The hv pmos threshold is near 0.85 V at ss_cold, so the pmos devices were widened to w=40u l=1u ng=8, which leaves the slave 0.4 V of drain voltage at ss_cold.
