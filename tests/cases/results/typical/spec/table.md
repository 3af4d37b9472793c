| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power at the 100 ohm load, 28 GHz, 2 dBm available drive | at least 8 | 9.1 | dBm | tt | 9.1 | 9.1 | met |
| PAE at 28 GHz, 2 dBm available drive | at least 20 | 17.2 | % | tt | 17.2 | 17.2 | failed |
| AM-PM between -18 dBm and 2 dBm available drive, 28 GHz | at most 10 | 17.8 | deg | tt | 17.8 | 17.8 | failed |
| Least differential mu factor, 1 to 90 GHz (K above 1 with \|delta\| below 1) | at least 1 | 1.0543 |  | tt | 1.0543 | 1.0543 | met |
| Lowest Vce of any HBT over the carrier cycle at full drive, above the 0.3 V knee | at least 0.3 | 0.17 | V | tt | 0.17 | 0.17 | failed |
