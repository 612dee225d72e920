| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest \|Iz + Ix\| over Ix from -200 to +200 uA, default code, over the Y range | at most 3 | 0.1365 | uA | ff_3v6_m40c vy=2.0 | 0.0169 | 0.1365 | met on the schematic |
| phase margin of the Y-to-X loop | at least 55 | 61.5 | deg | tt_3v3_27c ix_ua=200 vy=1.2 | 61.5 | 72.4 | met on the schematic |
| r_x at DC, dVx/dIx at Ix = 0 | at most 5 | 1.538 | Ohm | ss_3v0_125c vy=1.6 | 0.84 | 1.538 | met on the schematic (stretch) |
| sigma of Iz at Ix = 0 over mismatch | at most 0.6 | 0.3698 | uA | tt_3v3_27c, sigma of 30 samples | 0.3698 | 0.3698 | met on the schematic |
| THD of Iz at 100 uA amplitude and 100 kHz, on transistors | at most 0.1 | 0.30451 | % | tt_3v3_27c | 0.30451 | 0.30451 | missed on the schematic (stretch) |
| largest \|Iz of the model - Iz of the extracted circuit\| over +/-200 uA, model in Icarus Verilog | at most 1 |  | uA |  |  |  | not measured |
| quiescent tail current IB at Ix = +200 uA, bias law window | at least 260, at most 320 | 261 | uA | ss_3v0_125c vy=1.6 | 261 | 318.5 | met on the schematic (stretch) |
| largest \|Iz/Ix + 1\| from 10 kHz to 1 MHz, where the tail loops and the drive filter act | at most 0.1 | 0.0686 |  | ss_3v0_125c ix_ua=200 vy=1.2 | 0.0098 | 0.0686 | met on the schematic |
