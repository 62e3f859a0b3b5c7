| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Regulator alone: VOUT within 2.5 V +-50 mV | at most 50 | 5.31 | mV | ff_1v98_85 iload=0 | 3.11 | 5.31 | met |
| Regulator alone: worst tone, VDD to VOUT | at least 20 | 27 | dB | ff_1v98_85 iload=100u | 27 | 28 | met |
