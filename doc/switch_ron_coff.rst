Unit switch on-resistance and off-capacitance
=============================================

The fine line switches each unit capacitor with one sg13_lv_nmos in RF mode
(``rfmode=1``), l = 0.13 um, w = 28 um in four fingers, source and bulk at
vss. Its gate sits at vgh (1.0 V) when on and at 0 V when off, and its drain
is held at 0 V DC. The figures below are taken at 140 GHz from the one-port
impedance Z = 50 (1 + S11) / (1 - S11) seen at the drain.

Ron is the real part of Z in the on state. Coff is -1 / (omega Im Z) in the
off state. Both are series equivalents, because the switch sits in series with
the unit capacitor.

Measurement
-----------

The deck is ``doc/switch_ron_coff.sp``. It holds two separate one-ports in one
S-parameter run. Port 1 sees the switch with its gate tied to the gate source.
Port 2 sees it with the gate behind the 3 kohm resistor that every unit of
line_core carries, which lets the gate follow the drain at 140 GHz. The deck
is set up for tt (``mos_tt``, 27 C). For ss_hot the section is changed to
``mos_ss`` and ``.temp`` to 85.

Results
-------

w = 28 um, ng = 4, vgh = 1.0 V, 140 GHz.

=============================  ========  ========
Figure                         tt        ss_hot
=============================  ========  ========
Ron, gate tied (ohm)           22.9      25.7
Ron per um (ohm um)            640       719
Coff, gate tied (fF)           14.3      14.5
Coff per um (fF/um)            0.512     0.517
Ron Coff, gate tied (fs)       328       372
Q of the off switch            3.0       3.0
Ron, gate resistor (ohm)       25.8      29.4
Coff, gate resistor (fF)       10.1      10.3
Ron Coff, gate resistor (fs)   260       303
Q of the off switch            7.8       7.1
=============================  ========  ========

With the gate tied, Ron Coff falls inside the 300 to 400 fs estimated in the
architecture. The off switch is then lossy (Q near 3), because the gate-drain
capacitance reaches ground through the channel and gate resistance of the
model. Behind the gate resistor the gate floats at 140 GHz, so Coff drops by
about 30% while Ron rises by about 13%, and the product falls to 260 fs at tt
and 303 fs at ss_hot. Note that the line units see the second case.

Ron changes little with corner (about 12% from tt to ss_hot), because much of
it comes from the series resistances of the model rather than the channel.
Coff is set by geometry and does not move with corner.

Unit figures
------------

A line_core unit (2.35 um x 2.35 um cap_cmim in series with this switch,
3 kohm gate resistor, 21 kohm drain resistor) shows the following at 140 GHz.

=========================  ========  ========
Figure                     tt        ss_hot
=========================  ========  ========
On capacitance (fF)        8.18      8.73
Q on                       5.4       4.5
Off capacitance (fF)       4.76      5.04
Q off                      17.1      15.3
On/off ratio               1.72      1.73
=========================  ========  ========
