Cascode base reference fed from a current source
================================================

A fixed cascode base level of about 1.36 V leaves only 60 to 125 mV below vcc at ss_cold, and a DC deck of the hv pmos mirror (w=40u l=1u ng=8) at ss_cold showed the output device in triode there, with its current changing by 6% for 25 mV. A reference built as a current into a resistor would therefore still follow vcc. The base level now comes from a shunt regulator, where the feed may sit in triode because the loop absorbs its current change.
