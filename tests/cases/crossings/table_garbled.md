| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest reference frequency reached inside the control window | at most 1.6 | 0.47659 | GHz
