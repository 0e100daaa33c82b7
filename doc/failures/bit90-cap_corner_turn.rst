bit90 at the cap corners
========================

At the crossing ss_hot with cap and res bcs the chain's turn gap was 16.5 degrees against 12, because bit90 read 82.9 degrees there, exactly where the fine range is least (80.9 degrees).
bit90 follows the cap_cmim corner through its middle capacitor (82.9 degrees at cap bcs, 93.5 degrees at cap wcs), and so does the fine range, so a short bit90 meets a short line.
The bit is now centred near 95 degrees at tt (21.1 fF and 61 pH arms), so it reads 89.2 degrees at that crossing, and the turn gap there is 10.3 degrees. At the cap wcs corners the longer bit90 meets a longer line, and the turn gap stays under 9.8 degrees at every corner and crossing (chain bench, two-cell gain stage).
The longer delay state costs 0.44 dB in the worst state at ss_hot.
