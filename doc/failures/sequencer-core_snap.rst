Sequencer core below the power ring's width
===========================================

The first floorplan in flow/config.mk asked for a core from 20 to 120 um, but the floorplanner snapped its corners to the site and row grid and left a core of 99.8 by 94.5 um, short of the 100 um that the platform's power ring needs.
The core corners are now given on the grid (20.16, 22.68 to 120.96, 124.74 um, a core of 100.8 by 102.1 um) inside a 141 by 145 um die, so nothing is snapped and every edge keeps at least 20 um to the die.
The routed run then gave a clean floorplan log and the same timing as before (flow/run.sh, slow and fast Liberty corners).
