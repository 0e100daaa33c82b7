Output match at ff_cold
=======================

After the interstage matches were tuned on the model, the loaded stage's S22 on the netlists was -8.7 dB at ff_cold against -10.0 dB in the model, close to the specification's -8 dB. The output cap, the output shunt coil, the last collector coil and the last cell's rsil load were then tuned on the netlists at all four corners, which gives -9.8 dB at ss_hot and -9.6 dB at ff_cold (gain_stage bench) for 0.08 dB of gain at ss_hot. The output match cannot do better at both ends, because the last collector's impedance moves between ss_hot and ff_cold, and the rsil load, whose coefficients load ff_cold most, is what keeps that spread small.
