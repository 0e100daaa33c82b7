Gain stage bias current followed temperature
============================================

The first mirror lifted the diode's emitter with an rppd resistor so that each Nx=3 transistor ran at about 15 times the diode's current density. The S-parameter deck of the two-cell stage then drew 6.2 mA at tt, 4.0 mA at ss_hot and 10.5 mA at ff_cold, because the fixed drop across rppd set an exponential ratio that shrank as Vt grew. The emitter resistor is now rsil, whose temperature coefficient keeps the drop close to proportional to absolute temperature, so the ss_hot and ss_cold currents now agree within 5%.
