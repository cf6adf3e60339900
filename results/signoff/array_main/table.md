| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest overshoot of way 1's tail current over its steady value on a zero-to-full code step | at most 5 | 3.3455 | % | ff_cold | 0.49176 | 3.3455 | met |
