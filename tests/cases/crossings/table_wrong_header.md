| Row | Limit | Worst |
|---|---|---|
