| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VOUT within 2.5 V +-50 mV, 0 and 100 uA | at most 50 | 5.3 | mV | ff_1v98_85 iload=0 | 3.1 | 5.3 | met |
| Loop phase margin at 0 uA | at least 50 | 80 | deg | ss_1v62_m40 iload=0 | 80 | 90 | met |
| VDD current at 100 uA, typical corner | at most 0.85 | 0.389 | mA | tt_1v80_27 iload=100u | 0.389 | 0.389 | met |
| Doubler minimum at 175 uA, slow corner | at least 2.65 | 2.945 | V | ss_1v62_m40 iload=175u | 2.945 | 2.945 | met |
| Share of 40 samples within +-50 mV | at least 0.975 | 1 |  | ss_1v62_m40 iload=100u, mean of 40 samples | 1 | 1 | met |
| ctrl self-checking bench: failures | at most 0 | 0 |  | tt_1v80_27 | 0 | 0 | met |
| Error model against the whole circuit | at most 10 | - | mV | - | - | - | not measured |
| ripple_stretch | at most 5 | 2.3 | mV | ss_1v62_m40 iload=100u | 1.1 | 2.3 | met (stretch) |
| Supply rejection: worst tone, VDD to VOUT | at least 20 | 20.5 | dB | ss_1v62_m40 iload=0 | 20.5 | 25.5 | met |
