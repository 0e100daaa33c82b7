Code-15 loss too high with a large on/off ratio
===============================================

The first sizings used unit ratios of 2.2 to 2.9 (2.4 um to 3.5 um caps on 12 um to 24 um switches), and the flat sizing decks of the line at tt showed 100 to 120 degrees of range at a code-15 S21 of -14 to -28 dB.
Each on unit has a Q near 1/(omega Ron Coff (r - 1)), so the range bought per dB of loss falls roughly as 1/r, and the high-ratio lines also sat close to their Bragg frequency.
The fix is a wider switch (28 um) and a smaller cap (2.35 um), a ratio near 1.7 with an on-state Q of 5.4, which gives 101 degrees at -12.4 dB at tt in an S-parameter deck of the fine line.
