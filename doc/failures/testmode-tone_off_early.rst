Tone-off reading taken before the detector had settled
======================================================

The first full run of the testmode bench read every code 5 to 15 dB above the level that the chain's AC gain predicts, at tt, ss_hot and ss_cold, so codes_ok was 0.
The tone-off reading was taken 5 to 6.5 ns after test_en rose, and the detector's level was still rising then (1.063 V against 1.113 V settled at tt), both from its bias network and from the self-heating of its transistors, whose thermal time constant is about 5 ns.
Every later reading was judged against that low zero.
The sequence now waits 40 ns after test_en before the tone-off reading and starts the tester clock at 50 ns, and the bench prints the transfer deck's tone-off level beside the sequence's own so that the two can be compared.
The test procedure in the datasheet waits for atest to settle before the same reading.
