Gate rail reference following vdd
=================================

With the fine line's switches cut to 14.4 um, the supply bench moved the chain's phase by 1.65 degrees at ss_cold and 1.56 degrees at ss_hot for a 60 mV vdd step, against 1.5, nearly all of it through vgh.
An operating-point deck of the rail at full load showed vgh moving by 10.6 mV at ss_cold and 13.1 mV at ss_hot.
About 6 mV of that came from the reference: the copy of iref that fed rref had its drain on a pMOS diode below vdd, 0.455 V against the master's 0.98 V at ss_cold, so its current changed by 0.6% for the step.
The reference leg now hangs on the sense line. A copy of iref pulls its own current through a 7.0 kohm rppd from the sense line, and the loop holds the copy's drain (r = vgh - iref x rref) at fb = vgh / 3, so vgh = 1.5 x icopy x rref and the copy's drain sits at 0.33 V whatever vdd does. At that drain voltage the copy runs about 5% under iref, which the resistor absorbs.
Because r moves with two thirds of vgh against fb, the loop gain doubled and the phase margin fell to 36 degrees at tt and 30 degrees at ff_cold. Doubling the decoupling to 80 pF brought it back to 53.5 and 47.3 degrees.
vgh now moves by 4.9 mV at ss_cold and 8.0 mV at ss_hot, and the supply bench gives a vdd share of 0.49 degrees at ss_cold and 0.67 degrees at ss_hot (two-cell gain stage, before its rail).
The reference leg cannot start while vgh is at 0 V, so the gate_rail bench ramps vdd from 0 in 200 ns and reads vgh 3 us later (1.008 V at tt, 1.010 V at ff_cold, and 0.991 to 0.995 V at the slow corners in a start-up deck).
