| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Chopped gain, high range | at least 79, at most 81 | 79.403 | dB | ff_hot | 79.403 | 79.54 | met on the schematic |
| THD at full scale (model) | at most -54 |  | dB |  | | | not measured |
| Input noise at 5 kHz, stretch | at most 20 | 19.785 | nV/rtHz | ff_hot | 14.447 | 19.785 | met on the schematic (stretch) |
