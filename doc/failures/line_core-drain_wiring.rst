Fine range lost to the drain wiring of the drawn units
======================================================

The first drawing of the line core joined each switch's drain and source columns with metal3 straps over the generator's via columns and took the drain to the plate on a metal4 spine.
Magic's extraction put 9.9 fF between each unit's drain and vss, about as much as the switch's own off capacitance, and the core bench (`signoff sim signoff/line_core.toml core`) read an on/off ratio of 1.23 at bank a at tt, against 1.67 on the schematic.
A drain column of a four-finger switch faces a source column on both sides over the whole finger, the via columns doubled that face, and the schematic's wire loads covered the line nodes only.

The drains now carry no via columns and are joined by one metal2 strap to a metal5 riser, the column metal is only as wide as the contacts, the contacts cover the middle 60% of each finger, and the line node runs on TopMetal2.
This leaves 2.9 fF on each drain (1.7 fF of it between the drain and source columns, 0.5 fF under the cap's bottom plate and 0.2 fF at the bias resistor's head), and a ratio of 1.46 at bank a and 1.31 at bank c at tt on the extracted core.
With the extracted core the chain bench gives a fine range of 86.0 degrees at tt and 80.9 degrees at ff_cold, against 99.9 degrees at tt on the schematic with its 3 fF line-node loads and the limit of 90 degrees.
The rest cannot be drawn away at these unit sizes, so the line has to be sized again on the drawn unit, which is not done yet.
