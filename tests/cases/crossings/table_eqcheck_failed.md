| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Update of the trim that ends a 5 ps short interval, per update, open loop | at most -1 |  | mV |  |  |  | not measured |
