Step X excursion, attempt 2: faster level shifters
==================================================

Both shifters at twice the current with half the load, with and without half the filter resistance, on copies of the output stage's schematic, step bench at tt_3v3_27c and ss_3v0_125c.
Iz settled in 0.85 us at tt_3v3_27c and 1.13 to 1.27 us at ss_3v0_125c, and X still ran towards the rail, because the tails cannot grow faster than the shifter outputs charge.
The failures note gives it under "Column step drives X to the rail".
