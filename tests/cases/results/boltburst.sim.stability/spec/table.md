| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least differential mu factor, 1 to 90 GHz (K above 1 with \|delta\| below 1) | at least 1 | 1.0543 |  | tt | 1.0543 | 1.0543 | met |
