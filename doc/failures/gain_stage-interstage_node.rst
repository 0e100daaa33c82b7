Floating node between the two cells
===================================

Cascading two cells that each ended and started with a series cap_cmim left the interstage node without a DC path, and the operating point of the two-cell deck at tt failed with a singular matrix. The two capacitors were merged into one interstage cap_cmim of their series value.
