* the tone decks step at tone_step while the tone is on, and trapezoidal steps of h answer a tone at f as the
* circuit answers tan(pi f h) / (pi h): the tone runs at the frequency that this maps onto 140 GHz (prewarping)
.param tone_step=0.25p
.param tone_hz={atan(3.141592653589793 * 140e9 * tone_step) / (3.141592653589793 * tone_step)}
.csparam tone_step = {tone_step}
