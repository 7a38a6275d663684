| Row | Limit | Status |
|---|---|---|
| core node | at most 1.0 | met |
