# Results

<!-- begin results table (datasheet/tables.py) -->

| Row | Limit | tt | Status |
|---|---|---|---|
| ota1_gain (X) | at least 60 dB | 68.3 | met |

<!-- end results table -->

The text after the table stays.
