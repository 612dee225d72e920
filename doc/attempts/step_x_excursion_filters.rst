Step X excursion, attempt 1: drive filters shorted
==================================================

RFA and RFB 1 um long and CFA and CFB 3 um square, on a copy of the output stage's schematic, step bench at tt_3v3_27c: X moved by 875 mV against 2234 mV with the filters in place.
This bounds what the dynamic bias alone can do, and undoes the fix of the first review's finding 2, so it was not kept.
The failures note gives it under "Column step drives X to the rail".
