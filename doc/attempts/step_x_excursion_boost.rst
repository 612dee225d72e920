Step X excursion, attempt 3: tail boost
=======================================

The tail boost coltrac_boost, which adds 100 uA to both tails about 50 ns after G leaves its static range, step bench in the clean-clone run of ``.ci/run`` (drawn cells extracted, input stage, bias block and boost schematic): X moved by 0.71 V at ff_3v6_m40c to 1.32 V at ss_3v0_125c.
An ideal 200 uA source with a 10 ns edge charges the 5 pF bit-line at 40 V/us until the output stage delivers, so even a loop crossing at 50 MHz leaves 200 uA / (5 pF x 2 pi x 50 MHz) = 130 mV.
The 50 mV row is therefore out of reach for a conveyor that holds X through a loop, with or without a boost.
The failures note gives it under "Step bench with the boost".
