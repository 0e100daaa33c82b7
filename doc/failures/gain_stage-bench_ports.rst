Twelve-port S-parameters in ngspice
===================================

The gain_stage bench measures four cells, the stage and the loaded stage, twelve ports in all. With ngspice's sp analysis the run took about 40 s a frequency point with ten ports, against 0.1 s with six, so 300 points did not finish. The bench now gives every port a 1 V source behind 50 ohm and drives one port in each of twelve ac runs, taking s_ij as 2 v(port i) less one where i = j. The whole bench runs in 12 s, and the two methods agree on the stage alone.
