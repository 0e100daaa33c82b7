Gain at ss_hot
==============

The first stage had two cascode cells, each matched to 50 ohm with its own regulated cascode base. It gave 16 dB at tt and 5.7 dB at ss_hot in the gain_stage bench, so the chain's worst state read -18.4 dB at ss_hot against the specification's -10 dB. Four attempts on that stage, each holding every return loss at all four corners, reached 4.6 to 5.9 dB at ss_hot. The device sets the limit: an npn13G2 cascode has a maximum available gain at 140 GHz near 8.4 dB at ss_hot (Nx=2 at 2.3 mA, the rail at 1.345 V), against 15.6 dB at tt and 12 to 13 dB at ss_cold.

The cell count was then fixed on a numpy model of the whole stage. Its cells are two-ports of the cell core from ngspice at each corner and at that corner's own current, and its matches are Q = 15 coils, kit cap_cmim with their corner factor, the bias node's impedance, the shunt resistors with their corner and temperature factors, and the detector's input admittance at rfout. Every design in the table holds S11 and S22 under -10 dB from 130 to 150 GHz and mu above 1.06 from 1 to 300 GHz, for each cell and for the stage, at all four corners.

================================================================ ===============
Model or run                                                     S21 at ss_hot
================================================================ ===============
three Nx=2 cells, 2.95 mA at ss_hot, ideal bias                  12.9 dB
four Nx=2 cells, 2.4 mA at ss_hot, ideal bias                    17.9 dB
four built cells, rail held at 1.345 V, no collector wire loads  17.3 dB
the same on the netlists (gain_stage bench)                      13.2 dB
four built cells, collector wire loads, each corner's rail       16.0 dB
the built stage (gain_stage bench), detector attached            15.5 dB
the chain's worst state, model                                   -8.0 dB
the chain's worst state (chain bench)                            -8.6 dB
================================================================ ===============

Three cells put the worst state near -11 dB at ss_hot, so the stage has four. The first four-cell tuning ignored the wire at each collector, and 2 fF there moves the collector resonance by several GHz, so on the netlists it gave 13.2 dB at ss_hot and 52.6 dB at ff_cold. The model now carries those loads and each corner's rail voltage, and it reads 0.4 to 0.6 dB from the gain_stage bench at every corner (high at tt and the ss corners, low at ff_cold). The final tuning maximised the chain's worst state at ss_hot, with the passive blocks' own two-ports ahead of the stage, and the output match was then tuned again on the netlists (its own note).

The interstage matches are a collector coil, a series cap of about 6 fF and the next cell's shunt coil. Such small series caps make the stage depend on the estimated wire loads, so the matches must be tuned again once the stage is drawn.

The four-cell stage then left the worst state at -11.15 dB at ss_hot with the line core extracted. The stage was rebuilt on a second model, whose cells are three-ports (base, collector, bias node) of the whole gain cell from ngspice at each corner's own bias, and whose shunt resistors take the kit resistor's admittance at 140 GHz (Stability shunts at 140 GHz). At the same total current, more cells at less current each give more gain at ss_hot, because a cell's available gain there grows little above 2 mA: with only the gain at 140 GHz at ss_hot asked of it, the model gave 16.6, 22.1, 26.4 and 31.0 dB for three, four, five and six cells at 3.0, 2.6, 2.05 and 1.7 mA. Five cells were built, since a sixth adds to the gain at ff_cold and to the supply's phase step as much as it adds at ss_hot. Held at every corner to S11 and S22 under -10.5 dB, mu of 1.08 and at most 43 dB at ff_cold, the model put five cells on a 1.20 V rail at 19.8 dB at ss_hot with the detector attached.

================================================================ ===============
Model or run                                                     S21 at ss_hot
================================================================ ===============
four cells on a 1.28 V rail, split vcas, light tap (model)       17.3 dB
five cells on a 1.25 V rail (model)                              20.3 dB
five cells on a 1.20 V rail (model)                              19.8 dB
the same on the netlists with ideal rails                        19.7 dB
the built stage with its own rails (gain_stage bench, loaded)    19.7 dB
with each cell's coil return parted from the rail by 5 ohm       18.8 dB
the chain's worst state (chain bench)                            -7.8 dB
================================================================ ===============

The last step cost 0.9 dB at ss_hot and was taken for S22 at ff_cold, where the shared rail coupled the cells (Collectors on vcc, and the design review's R5).
