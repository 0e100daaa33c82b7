Reference mirror out of saturation
==================================

With hv pmos devices of w=10u l=1u ng=2, the diode-connected pmos of the first stage's mirror needed 1.3 V of gate drive at 100 uA, so the reference nmos copy had 0.19 V across it at tt and fell well short of its current. The hv pmos threshold is near 0.85 V at ss_cold, so every pmos diode in the vcc domain carries no more than 25 uA per w=40u l=1u ng=8 device. The rail's tail mirror (MP0, two such devices for 50 uA) leaves its nmos copy 0.50 V at ss_cold.
